set fingers_m1 {-0.24 0.24}
set fingers_m2 {0}
foreach x {0 3} {
    gate_bar $x 0 $fingers_m1 1
    gate_bar $x 0 $fingers_m1 -1
    gate_via $x 0 $fingers_m1 1
    gate_via $x 0 $fingers_m1 -1
}
gate_bar 0 6 $fingers_m2 1
gate_bar 0 6 $fingers_m2 -1
gate_via 0 6 $fingers_m2 -1
