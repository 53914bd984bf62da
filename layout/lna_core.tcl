# ----------------------------------------------------------------------------
# lna_core.tcl : layout of the cascode core, replica and sense copy
# ----------------------------------------------------------------------------
# Run by make in build/layout. Coordinates are in um, with the M1 row on
# y = 0 and the centre of both arrays on x = 0.

source [file join [file dirname [info script]] draw.tcl]

file delete -force lna_core.mag
load lna_core
drc off

# ----------------------------------------------------------------------------
# Unit counts and sizes
# ----------------------------------------------------------------------------

set units_mb      2
set units_m1s     2
set units_mbc     3
set units_m2s     3

set ccas_units    2
set ccas_side     22.57
set cin_units     2
set cin_side      27.17
set cout_units    2
set cout_side     22.57
set csnub_side    15.8
set cdec_side     30
set dec_vss_units 8
set dec_rf_units  3
set rsnub_units   4
set rsnub_width   5.73
set rsnub_length  2.3

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set pitch_m1      2.4
set pitch_m2      2.08
set row_m2        9.0
set ring_x        32.4
set ring_bottom   -4.6
set ring_middle   4.6
set ring_top      [expr {$row_m2 + 5.2}]

# routing band above the arrays
set vb_y          15.3
set atest_y       16.5
set sense_gate_y  17.7
set drn_top       19.5

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    draw::rect $layer $x1 $y1 $x2 $y2
}

interp alias {} stack {} draw::stack

# via1 on a 0.23 um source or drain column, which is widened to carry it
proc column_via {x y1 y2} {
    rect m1   [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# via1 on a column drawn in locali alone, with its own mcon and metal1 patch
proc column_via_li {x y1 y2} {
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1   [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Poly bar across the finger ends of a 5 um unit. The generator contacts
# alternate fingers at alternate ends, so each finger would be fed from one
# end only. The bar adds a contact at every finger that lacks one.
proc gate_bar {x y fingers side} {
    set half [expr {[lindex $fingers end] + 0.165}]
    if {$side > 0} {
        lassign {2.59 2.96 2.69 2.86 2.66 3.1} p1 p2 l1 l2 m1 m2
    } else {
        lassign {-2.96 -2.59 -2.86 -2.69 -3.1 -2.66} p1 p2 l1 l2 m1 m2
    }
    rect poly [expr {$x - $half}] [expr {$y + $p1}] [expr {$x + $half}] [expr {$y + $p2}]
    rect li   [expr {$x - $half}] [expr {$y + $l1}] [expr {$x + $half}] [expr {$y + $l2}]
    rect m1   [expr {$x - $half}] [expr {$y + $m1}] [expr {$x + $half}] [expr {$y + $m2}]

    # the generator contacts the first finger below, then alternates
    set index 0
    foreach finger $fingers {
        set below [expr {$index % 2 == 0}]
        if {($side > 0) == $below} {
            set x1 [expr {$x + $finger - 0.085}]
            set x2 [expr {$x + $finger + 0.085}]
            rect pc   $x1 [expr {$y + $l1}] $x2 [expr {$y + $l2}]
            rect mcon $x1 [expr {$y + $l1}] $x2 [expr {$y + $l2}]
        }
        incr index
    }
}

# via1 from a gate bar to the gate line above (side 1) or below (side -1)
proc gate_via {x y fingers side} {
    set half [expr {[lindex $fingers end] + 0.165 - 0.145}]
    if {$side > 0} {
        rect via1 [expr {$x - $half}] [expr {$y + 2.76}] [expr {$x + $half}] [expr {$y + 3.02}]
    } else {
        rect via1 [expr {$x - $half}] [expr {$y - 3.02}] [expr {$x + $half}] [expr {$y - 2.76}]
    }
}

# Unit centres of a row pattern, and the contiguous runs of given kinds
proc unit_x {pattern pitch index} {
    return [expr {($index - ([string length $pattern] - 1) / 2.0) * $pitch}]
}

proc runs {pattern kinds} {
    set result {}
    set start -1
    for {set index 0} {$index <= [string length $pattern]} {incr index} {
        set inside [expr {$index < [string length $pattern] && [string first [string index $pattern $index] $kinds] >= 0}]
        if {$inside && $start < 0} {
            set start $index
        } elseif {!$inside && $start >= 0} {
            lappend result [list $start [expr {$index - 1}]]
            set start -1
        }
    }
    return $result
}

proc extent {pattern kind} {
    return [list [string first $kind $pattern] [string last $kind $pattern]]
}

proc repeat {text count} {
    if {$count <= 0} { return "" }
    return [string repeat $text $count]
}

# ----------------------------------------------------------------------------
# Array patterns
# ----------------------------------------------------------------------------
# M1 row: A is M1, B is MB, S is M1S. M2 row: C is M2, R is MBC, T is M2S.
# D is a dummy, with every terminal on VSS. The replica and sense units sit
# in the middle of each row, so that every group has its centroid on x = 0.

set centre_m1 "[repeat B [expr {$units_mb / 2}]][repeat S $units_m1s][repeat B [expr {$units_mb - $units_mb / 2}]]"
set row_m1 "D[repeat A 10]${centre_m1}[repeat A 10]D"

# MBC and M2S are three units each, which no mirror image can centre. With
# a dummy on x = 0, T sits at -3, 1 and 2 pitches and R at -2, -1 and 3, so
# both first moments are zero.
if {$units_mbc != 3 || $units_m2s != 3} {
    error "the M2 row pattern is drawn for three MBC and three M2S units"
}
set centre_m2 "TRRDTTR"
set row_m2_pattern "D[repeat C 10]${centre_m2}[repeat C 10]D"

set fingers_m1 {-0.48 0 0.48}
set fingers_m2 {-0.24 0.24}

# ----------------------------------------------------------------------------
# M1 row
# ----------------------------------------------------------------------------
# Columns from the left: source, drain, source, drain. Tracks on metal2
# over the diffusion: source below, drains above, gate lines beyond the
# bars at both ends.

set src_track     {-2.4 -0.8}
set cascode_track {-0.4 2.0}
set sense_track   {-0.4 0.6}
set replica_track {1.0 2.0}

set count_m1 [string length $row_m1]
set names [dict create A xm1 B xmb S xm1s D xdummy1]
set serial [dict create]
for {set index 0} {$index < $count_m1} {incr index} {
    set kind [string index $row_m1 $index]
    set x [unit_x $row_m1 $pitch_m1 $index]
    dict incr serial $kind
    draw::device [dict get $names $kind]_[dict get $serial $kind] sky130_fd_pr__nfet_01v8 $x 0 \
        w 5 l 0.15 nf 3 guard 0
    gate_bar $x 0 $fingers_m1 1
    gate_bar $x 0 $fingers_m1 -1

    if {$kind eq "D"} {
        rect m1 [expr {$x - 0.835}] -3.1 [expr {$x + 0.835}] 3.1
        continue
    }

    foreach column {-0.72 0.24} {
        column_via [expr {$x + $column}] -2.3 -0.9
    }
    switch $kind {
        A { set drain_span {-0.3 1.9} }
        S { set drain_span {-0.3 0.5} }
        B { set drain_span {1.1 1.9} }
    }
    foreach column {-0.24 0.72} {
        column_via [expr {$x + $column}] {*}$drain_span
    }
    gate_via $x 0 $fingers_m1 1
    if {$kind eq "A"} {
        gate_via $x 0 $fingers_m1 -1
    }
}

set m1_first [unit_x $row_m1 $pitch_m1 1]
set m1_last  [unit_x $row_m1 $pitch_m1 [expr {$count_m1 - 2}]]
set m1_left_dummy  [unit_x $row_m1 $pitch_m1 0]
set m1_right_dummy [unit_x $row_m1 $pitch_m1 [expr {$count_m1 - 1}]]

# dummies to the ring
rect m1 -$ring_x -0.5 [expr {$m1_left_dummy - 0.8}] 0.5
rect m1 [expr {$m1_right_dummy + 0.8}] -0.5 $ring_x 0.5

# drain tracks
lassign [runs $row_m1 A] cascode_left cascode_right
foreach run [list $cascode_left $cascode_right] {
    lassign $run first last
    rect m2 [expr {[unit_x $row_m1 $pitch_m1 $first] - 0.9}] [lindex $cascode_track 0] \
        [expr {[unit_x $row_m1 $pitch_m1 $last] + 0.9}] [lindex $cascode_track 1]
}
lassign [lindex [runs $row_m1 S] 0] first last
set sense_left  [expr {[unit_x $row_m1 $pitch_m1 $first] - 0.9}]
set sense_right [expr {[unit_x $row_m1 $pitch_m1 $last] + 0.9}]
rect m2 $sense_left [lindex $sense_track 0] $sense_right [lindex $sense_track 1]
lassign [lindex [runs $row_m1 BS] 0] first last
set replica_first_x [unit_x $row_m1 $pitch_m1 $first]
set replica_last_x  [unit_x $row_m1 $pitch_m1 $last]
rect m2 [expr {$replica_first_x - 0.9}] [lindex $replica_track 0] \
    [expr {$replica_last_x + 0.9}] [lindex $replica_track 1]

# gate lines: gate on the M1 runs at both ends, vb on the middle run on top
set left_end  [expr {$m1_left_dummy - 0.4}]
set right_end [expr {$m1_right_dummy + 0.4}]
foreach y {{2.6 3.4} {-3.4 -2.6}} {
    lassign $y y1 y2
    rect m2 $left_end $y1 [expr {[unit_x $row_m1 $pitch_m1 [lindex $cascode_left 1]] + 0.9}] $y2
    rect m2 [expr {[unit_x $row_m1 $pitch_m1 [lindex $cascode_right 0]] - 0.9}] $y1 $right_end $y2
}
rect m2 [expr {$replica_first_x - 0.9}] 2.6 [expr {$replica_last_x + 0.9}] 3.4

# ----------------------------------------------------------------------------
# Source bus
# ----------------------------------------------------------------------------
# src is one bus of metal2 to metal5 along the row, fed by the same via
# stack from every unit. MB and M1S sit at its middle, where the pin leaves
# it, so their sources tap the bus at the centroid of M1. Every unit carries
# about 225 uA, so the unit drops are equal, and the M1 sources sit on
# average about 0.1 mV above the taps. A millivolt between M1 and the taps
# moves the sense ratio by about 1.5 points, because the sense copy and the
# replica take their gate from vb while M1 sees the bus drop.

set bus_left  [expr {$m1_first - 0.9}]
set bus_right [expr {$m1_last + 0.9}]
stack m2 m4 $bus_left [lindex $src_track 0] $bus_right [lindex $src_track 1]
rect m4 $bus_left [lindex $src_track 0] $bus_right 0.6
stack m4 m5 $bus_left -2.4 $bus_right 0.6
rect m5 $bus_left -2.4 $bus_right 3.4

# pin neck down between Cin and CCAS
set neck_half 2.6
set block_bottom -36.5
stack m4 m5 -$neck_half $block_bottom $neck_half -3.0
rect m4 -$neck_half -3.0 $neck_half -2.4
rect m5 -$neck_half -3.0 $neck_half -2.4

# ----------------------------------------------------------------------------
# Gate network
# ----------------------------------------------------------------------------
# Both ends of every M1 unit are fed: the left run from the left end, the
# right run through a metal3 bridge under the middle and up the right end.

foreach x [list $m1_left_dummy $m1_right_dummy] {
    rect m3 [expr {$x - 0.3}] -3.4 [expr {$x + 0.3}] 3.4
    rect via2 [expr {$x - 0.24}] 2.66 [expr {$x + 0.24}] 3.34
    rect via2 [expr {$x - 0.24}] -3.34 [expr {$x + 0.24}] -2.66
}
set bridge_left  [expr {[unit_x $row_m1 $pitch_m1 [lindex $cascode_left 1]] - 0.5}]
set bridge_right [expr {[unit_x $row_m1 $pitch_m1 [lindex $cascode_right 0]] + 0.5}]
rect m3 $bridge_left -3.9 $bridge_right -2.9
rect via2 [expr {$bridge_left + 0.06}] -3.34 [expr {$bridge_left + 0.9}] -2.96
rect via2 [expr {$bridge_right - 0.9}] -3.34 [expr {$bridge_right - 0.06}] -2.96

# ----------------------------------------------------------------------------
# M2 row
# ----------------------------------------------------------------------------
# Columns from the left: source, drain, source. Gates are fed on top only,
# because M2 sits at RF ground through CCAS. The columns are drawn in
# locali, with metal1 only where a via lands. Full metal1 columns couple
# drn to cascode by about 26 fF more over the row, which bypasses the
# cascode and took the stability factor below 1.

set cascode_source {-2.4 -1.1}
set sense_source   {-2.4 -1.7}
set replica_source {-1.3 -0.6}
set drn_drain      {0.1 1.9}
set atest_drain    {-0.2 0.5}
set vb_drain       {0.9 1.6}

set count_m2 [string length $row_m2_pattern]
set names [dict create C xm2 R xmbc T xm2s D xdummy2]
set serial [dict create]
for {set index 0} {$index < $count_m2} {incr index} {
    set kind [string index $row_m2_pattern $index]
    set x [unit_x $row_m2_pattern $pitch_m2 $index]
    dict incr serial $kind
    draw::device [dict get $names $kind]_[dict get $serial $kind] sky130_fd_pr__nfet_01v8 $x $row_m2 \
        w 5 l 0.18 nf 2 guard 0 full_metal 0 viasrc 0 viadrn 0
    gate_bar $x $row_m2 $fingers_m2 1
    gate_bar $x $row_m2 $fingers_m2 -1

    if {$kind eq "D"} {
        foreach column {-0.48 0 0.48} {
            rect mcon [expr {$x + $column - 0.085}] [expr {$row_m2 - 2.3}] [expr {$x + $column + 0.085}] [expr {$row_m2 + 2.3}]
        }
        rect m1 [expr {$x - 0.595}] [expr {$row_m2 - 2.9}] [expr {$x + 0.595}] [expr {$row_m2 + 3.1}]
        continue
    }

    switch $kind {
        C { set source_span {-2.3 -1.2} ; set drain_span {0.2 1.8} }
        R { set source_span {-1.2 -0.7} ; set drain_span {1.0 1.5} }
        T { set source_span {-2.3 -1.8} ; set drain_span {-0.1 0.4} }
    }
    foreach column {-0.48 0.48} {
        column_via_li [expr {$x + $column}] [expr {$row_m2 + [lindex $source_span 0]}] \
            [expr {$row_m2 + [lindex $source_span 1]}]
    }
    column_via_li $x [expr {$row_m2 + [lindex $drain_span 0]}] [expr {$row_m2 + [lindex $drain_span 1]}]
    gate_via $x $row_m2 $fingers_m2 1
}

set m2_left_dummy  [unit_x $row_m2_pattern $pitch_m2 0]
set m2_right_dummy [unit_x $row_m2_pattern $pitch_m2 [expr {$count_m2 - 1}]]
rect m1 -$ring_x [expr {$row_m2 - 0.5}] [expr {$m2_left_dummy - 0.5}] [expr {$row_m2 + 0.5}]
rect m1 [expr {$m2_right_dummy + 0.5}] [expr {$row_m2 - 0.5}] $ring_x [expr {$row_m2 + 0.5}]

proc span_of {pattern pitch run margin} {
    lassign $run first last
    return [list [expr {[unit_x $pattern $pitch $first] - $margin}] [expr {[unit_x $pattern $pitch $last] + $margin}]]
}

# source and drain tracks
lassign [runs $row_m2_pattern C] cascode2_left cascode2_right
set drn_spans {}
foreach run [list $cascode2_left $cascode2_right] {
    lassign [span_of $row_m2_pattern $pitch_m2 $run 0.9] x1 x2
    rect m2 $x1 [expr {$row_m2 + [lindex $cascode_source 0]}] $x2 [expr {$row_m2 + [lindex $cascode_source 1]}]
    rect m2 $x1 [expr {$row_m2 + [lindex $drn_drain 0]}] $x2 [expr {$row_m2 + [lindex $drn_drain 1]}]
    lappend drn_spans [list $x1 $x2]
}
lassign [span_of $row_m2_pattern $pitch_m2 [extent $row_m2_pattern T] 0.9] t1 t2
rect m2 $t1 [expr {$row_m2 + [lindex $sense_source 0]}] $t2 [expr {$row_m2 + [lindex $sense_source 1]}]
rect m2 $t1 [expr {$row_m2 + [lindex $atest_drain 0]}] $t2 [expr {$row_m2 + [lindex $atest_drain 1]}]
lassign [span_of $row_m2_pattern $pitch_m2 [extent $row_m2_pattern R] 0.9] r1 r2
rect m2 $r1 [expr {$row_m2 + [lindex $replica_source 0]}] $r2 [expr {$row_m2 + [lindex $replica_source 1]}]
rect m2 $r1 [expr {$row_m2 + [lindex $vb_drain 0]}] $r2 [expr {$row_m2 + [lindex $vb_drain 1]}]

# gate lines: vcas on metal2 at 3.8 to 4.6 over the whole row, reached by
# the outer runs and by each MBC unit. The M2S gates are interleaved with
# them, so each rises to a metal4 line at 2.6 to 3.4.
set c_runs [runs $row_m2_pattern C]
lassign [span_of $row_m2_pattern $pitch_m2 [lindex $c_runs 0] 0.7] vl1 vl2
lassign [span_of $row_m2_pattern $pitch_m2 [lindex $c_runs end] 0.7] vr1 vr2
rect m2 $vl1 [expr {$row_m2 + 2.6}] $vl2 [expr {$row_m2 + 4.6}]
rect m2 $vr1 [expr {$row_m2 + 2.6}] $vr2 [expr {$row_m2 + 4.6}]
rect m2 $vl1 [expr {$row_m2 + 3.8}] $vr2 [expr {$row_m2 + 4.6}]

set r_units {}
for {set index 0} {$index < $count_m2} {incr index} {
    set x [unit_x $row_m2_pattern $pitch_m2 $index]
    switch [string index $row_m2_pattern $index] {
        R {
            rect m2 [expr {$x - 0.7}] [expr {$row_m2 + 2.6}] [expr {$x + 0.7}] [expr {$row_m2 + 4.6}]
            lappend r_units $index
        }
        T {
            rect m2 [expr {$x - 0.7}] [expr {$row_m2 + 2.6}] [expr {$x + 0.7}] [expr {$row_m2 + 3.4}]
            stack m2 m4 [expr {$x - 0.35}] [expr {$row_m2 + 2.66}] [expr {$x + 0.35}] [expr {$row_m2 + 3.34}]
        }
    }
}
lassign [extent $row_m2_pattern T] first last
rect m4 [expr {[unit_x $row_m2_pattern $pitch_m2 $first] - 0.35}] [expr {$row_m2 + 2.6}] \
    [expr {[unit_x $row_m2_pattern $pitch_m2 $last] + 0.35}] [expr {$row_m2 + 3.4}]

# centre dummy to the tap between the rows
set centre_dummy [unit_x $row_m2_pattern $pitch_m2 [string first D $row_m2_pattern 1]]
rect m1 [expr {$centre_dummy - 0.25}] $ring_middle [expr {$centre_dummy + 0.25}] [expr {$row_m2 - 2.8}]

# drain stacks up to the drn strip
foreach span $drn_spans {
    lassign $span x1 x2
    stack m2 m4 $x1 [expr {$row_m2 + [lindex $drn_drain 0]}] $x2 [expr {$row_m2 + [lindex $drn_drain 1]}]
}

# ----------------------------------------------------------------------------
# Straps between the rows
# ----------------------------------------------------------------------------

proc strap {x y1 y2} {
    rect m3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

proc strap_via {x y1 y2} {
    rect via2 [expr {$x - 0.24}] $y1 [expr {$x + 0.24}] $y2
}

# cascode, where the M1 and M2 runs overlap. Both runs are split by the
# middle units, so a metal4 bar over the gap joins every strap.
lassign [span_of $row_m2_pattern $pitch_m2 $cascode2_left 0] c2l1 c2l2
lassign [span_of $row_m2_pattern $pitch_m2 $cascode2_right 0] c2r1 c2r2
set cascode_straps {}
foreach run [list $cascode_left $cascode_right] {
    lassign $run first last
    for {set index $first} {$index <= $last} {incr index} {
        set x [unit_x $row_m1 $pitch_m1 $index]
        if {($x >= $c2l1 && $x <= $c2l2) || ($x >= $c2r1 && $x <= $c2r2)} { lappend cascode_straps $x }
    }
}

set cascode_bar {4.0 5.2}
foreach x $cascode_straps {
    strap $x [lindex $cascode_track 0] [expr {$row_m2 + [lindex $cascode_source 1]}]
    strap_via $x -0.3 1.9
    strap_via $x [expr {$row_m2 - 2.3}] [expr {$row_m2 - 1.2}]
    rect via3 [expr {$x - 0.24}] [expr {[lindex $cascode_bar 0] + 0.06}] [expr {$x + 0.24}] [expr {[lindex $cascode_bar 1] - 0.06}]
}
rect m4 [expr {[lindex $cascode_straps 0] - 0.3}] [lindex $cascode_bar 0] \
    [expr {[lindex $cascode_straps end] + 0.3}] [lindex $cascode_bar 1]

# replica, sense and vb in the middle
set replica_x $replica_first_x
set vb_x      [expr {$centre_dummy + 1.0}]
set sense_x   [expr {($sense_left + $sense_right) / 2.0}]
set atest_x      [unit_x $row_m2_pattern $pitch_m2 [lindex $r_units 1]]
set sense_gate_x [unit_x $row_m2_pattern $pitch_m2 [lindex $r_units 0]]

strap $replica_x [lindex $replica_track 0] [expr {$row_m2 + [lindex $replica_source 1]}]
strap_via $replica_x 1.1 1.9
strap_via $replica_x [expr {$row_m2 - 1.24}] [expr {$row_m2 - 0.66}]

strap $sense_x [lindex $sense_track 0] [expr {$row_m2 + [lindex $sense_source 1]}]
strap_via $sense_x -0.3 0.5
strap_via $sense_x [expr {$row_m2 - 2.34}] [expr {$row_m2 - 1.76}]

strap $vb_x 2.6 [expr {$vb_y + 0.3}]
strap_via $vb_x 2.66 3.34
strap_via $vb_x [expr {$row_m2 + 0.96}] [expr {$row_m2 + 1.54}]

strap $atest_x [expr {$row_m2 + [lindex $atest_drain 0]}] [expr {$atest_y + 0.3}]
strap_via $atest_x [expr {$row_m2 - 0.14}] [expr {$row_m2 + 0.44}]

strap $sense_gate_x [expr {$row_m2 + 2.6}] [expr {$sense_gate_y + 0.3}]
rect via3 [expr {$sense_gate_x - 0.24}] [expr {$row_m2 + 2.66}] [expr {$sense_gate_x + 0.24}] [expr {$row_m2 + 3.34}]

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

draw::ring psd psc -$ring_x $ring_bottom $ring_x $ring_top
draw::tap psd psc -$ring_x $ring_middle $ring_x $ring_middle

# ----------------------------------------------------------------------------
# Routing band above the arrays
# ----------------------------------------------------------------------------
# vb runs left to RG on metal2 and right to its pull-down on metal3. atest
# and sense_gate run right on metal3, each below the straps to its left.

set switch_x   {38.5 42.0 45.5 49.0 52.5 56.5}
set rsense_x   60.5
set band_right 58.5
set bank_left  64.0

rect m3 [expr {$vb_x - 0.3}] [expr {$vb_y - 0.3}] [expr {[lindex $switch_x 2] + 0.5}] [expr {$vb_y + 0.3}]
rect m3 [expr {$atest_x - 0.3}] [expr {$atest_y - 0.3}] $band_right [expr {$atest_y + 0.3}]
rect m3 [expr {$sense_gate_x - 0.3}] [expr {$sense_gate_y - 0.3}] [expr {[lindex $switch_x 5] - 0.1}] [expr {$sense_gate_y + 0.3}]

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
# The generator centres the bottom plate (metal3) on the unit, with the top
# plate (metal4 over capm) shifted left and a metal4 strip on the bottom
# plate at the right edge.

proc mim_half {side} { return [list [expr {$side / 2.0 + 0.93}] [expr {$side / 2.0 + 0.2}]] }

proc mim_top {x y side} {
    return [list [expr {$x - $side / 2.0 - 0.535}] [expr {$y - $side / 2.0 + 0.195}] \
                 [expr {$x + $side / 2.0 - 0.925}] [expr {$y + $side / 2.0 - 0.195}]]
}

proc mim_row {name side count x_first y gap} {
    lassign [mim_half $side] half_x half_y
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$x_first + $index * (2 * $half_x + $gap)}]
        draw::device ${name}_[expr {$index + 1}] sky130_fd_pr__cap_mim_m3_1 $x $y w $side l $side
        lappend centres $x
        if {$index > 0} {
            rect m3 [expr {$x - $half_x - $gap - 0.1}] [expr {$y - $half_y}] [expr {$x - $half_x + 0.1}] [expr {$y + $half_y}]
        }
    }
    return $centres
}

# ----------------------------------------------------------------------------
# Cin and RG
# ----------------------------------------------------------------------------
# Cin hangs below the left half of the M1 row, bottom plate on the gate, so
# the gate reaches it through short metal3 drops from the lower gate line.

lassign [mim_half $cin_side] cin_half_x cin_half_y
set cin_y      [expr {$ring_bottom - 0.9 - $cin_half_y}]
set cin_right  [expr {-$neck_half - 0.9 - ($cin_side / 2.0 + 0.91)}]
set cin_first  [expr {$cin_right - ($cin_units - 1) * (2 * $cin_half_x + 1.0)}]
set cin_x [mim_row xcin $cin_side $cin_units $cin_first $cin_y 1.0]

set drop_top -2.9
set drop_bottom [expr {$cin_y + $cin_half_y - 0.2}]
for {set x [expr {$left_end + 0.5}]} {$x < [expr {$bridge_left - 1.0}]} {set x [expr {$x + 3.5}]} {
    rect m3 [expr {$x - 0.5}] $drop_bottom [expr {$x + 0.5}] $drop_top
    rect via2 [expr {$x - 0.44}] -3.34 [expr {$x + 0.44}] -2.96
}

# rf_in joins the top plates below the units, clear of the bottom plate strips
set rf_in_y [expr {$cin_y - $cin_half_y - 0.9}]
foreach x $cin_x {
    lassign [mim_top $x $cin_y $cin_side] x1 y1 x2 y2
    rect m4 $x1 [expr {$rf_in_y - 0.4}] [expr {$x1 + 6.0}] [expr {$y1 + 0.5}]
}
rect m4 [lindex [mim_top [lindex $cin_x 0] $cin_y $cin_side] 0] [expr {$rf_in_y - 0.4}] \
    [expr {[lindex [mim_top [lindex $cin_x end] $cin_y $cin_side] 0] + 6.0}] [expr {$rf_in_y + 0.4}]

# RG stands left of Cin, gate end down and vb end on the vb line
set rg_x [expr {[lindex $cin_x 0] - $cin_half_x - 1.5}]
set rg_y [expr {$vb_y - 20.5}]
draw::device xrg sky130_fd_pr__res_high_po_0p35 $rg_x $rg_y w 0.35 l 39 guard 0
stack m1 m3 [expr {$rg_x - 0.4}] [expr {$rg_y - 21.35}] [expr {$rg_x + 0.4}] [expr {$rg_y - 19.65}]
rect m3 [expr {$rg_x - 0.4}] [expr {$rg_y - 21.35}] [expr {[lindex $cin_x 0] - $cin_half_x + 0.5}] [expr {$rg_y - 19.65}]
stack m1 m2 [expr {$rg_x - 0.4}] [expr {$rg_y + 19.65}] [expr {$rg_x + 0.4}] [expr {$rg_y + 21.35}]
rect m2 [expr {$rg_x - 0.4}] [expr {$vb_y - 0.3}] [expr {$vb_x + 0.3}] [expr {$vb_y + 0.3}]
rect via2 [expr {$vb_x - 0.24}] [expr {$vb_y - 0.24}] [expr {$vb_x + 0.24}] [expr {$vb_y + 0.24}]

# ----------------------------------------------------------------------------
# Cout and the drain fingers
# ----------------------------------------------------------------------------

lassign [mim_half $cout_side] cout_half_x cout_half_y
set cout_y [expr {$drn_top + 0.5 + $cout_half_y}]
set cout_first [expr {-($cout_units - 1) * ($cout_half_x + 0.5)}]
set cout_x [mim_row xcout $cout_side $cout_units $cout_first $cout_y 1.0]

# drn runs along the M2 row on metal4 and rises to the Cout top plates in
# narrow fingers. A full plate over the gate lines and the routing band
# coupled drn to vb, atest and sense_gate by about 10 fF more.
lassign [lindex $drn_spans 0] drn_left
lassign [lindex $drn_spans end] - drn_right
rect m4 $drn_left [expr {$row_m2 + [lindex $drn_drain 0]}] $drn_right [expr {$row_m2 + [lindex $drn_drain 1]}]
set drn_fingers {}
foreach x $cout_x {
    lassign [mim_top $x $cout_y $cout_side] x1 y1 x2 y2
    foreach finger [list [expr {$x1 + 3.0}] [expr {$x2 - 3.0}]] {
        # fingers over the middle units land on no drain stack, and stop
        # above the metal4 line of the M2S gates
        set bottom [expr {$row_m2 + 4.0}]
        foreach span $drn_spans {
            if {$finger > [lindex $span 0] && $finger < [lindex $span 1]} {
                set bottom [expr {$row_m2 + [lindex $drn_drain 0]}]
            }
        }
        rect m4 [expr {$finger - 0.6}] $bottom [expr {$finger + 0.6}] [expr {$y1 + 1.0}]
        lappend drn_fingers $finger
    }
}
set cout_top [expr {$cout_y + $cout_half_y}]
rect m3 [expr {[lindex $cout_x 0] - $cout_half_x}] [expr {$cout_top - 1.0}] \
    [expr {[lindex $cout_x end] + $cout_half_x}] $cout_top

# ----------------------------------------------------------------------------
# Snubber
# ----------------------------------------------------------------------------
# xrsnub units stand left of Cout with their drn ends down on a branch of
# the first drain finger, and xcsnub sits above them. Its bottom plate
# returns to vss_rf at the CCAS tab on metal5, above the band and down the
# right side, because snubber current on VSS moves the bulk of M1 and M2.
# A high-resistance body under 0.6 um breaks poly.1a in Magic.

set cout_left  [expr {[lindex $cout_x 0] - $cout_half_x}]
set rsnub_step [expr {$rsnub_width + 0.77}]
set rsnub_x    [expr {$cout_left - 1.5 - $rsnub_units * $rsnub_step / 2.0}]
set rsnub_y    [expr {$drn_top + 0.5}]
set rsnub_half [expr {$rsnub_width / 2.0 - 0.15}]
set rsnub_end  [expr {$rsnub_length / 2.0}]
set rsnub_left  [expr {$rsnub_x - ($rsnub_units - 1) * $rsnub_step / 2.0 - $rsnub_half}]
set rsnub_right [expr {$rsnub_x + ($rsnub_units - 1) * $rsnub_step / 2.0 + $rsnub_half}]
for {set index 0} {$index < $rsnub_units} {incr index} {
    set x [expr {$rsnub_x + ($index - ($rsnub_units - 1) / 2.0) * $rsnub_step}]
    draw::device xrsnub_[expr {$index + 1}] sky130_fd_pr__res_high_po_5p73 $x $rsnub_y \
        w $rsnub_width l $rsnub_length guard 0
    stack m1 m4 [expr {$x - $rsnub_half}] [expr {$rsnub_y - $rsnub_end - 1.9}] \
        [expr {$x + $rsnub_half}] [expr {$rsnub_y - $rsnub_end - 0.1}]
    stack m1 m4 [expr {$x - $rsnub_half}] [expr {$rsnub_y + $rsnub_end + 0.1}] \
        [expr {$x + $rsnub_half}] [expr {$rsnub_y + $rsnub_end + 1.9}]
}
rect m4 $rsnub_left [expr {$rsnub_y - $rsnub_end - 1.9}] [expr {[lindex $drn_fingers 0] + 0.6}] [expr {$rsnub_y - $rsnub_end - 0.1}]

lassign [mim_half $csnub_side] csnub_half_x csnub_half_y
set csnub_x [expr {$cout_left - 1.6 - $csnub_half_x}]
set csnub_y [expr {$rsnub_y + $rsnub_end + 1.9 + 1.5 + $csnub_side / 2.0}]
draw::device xcsnub sky130_fd_pr__cap_mim_m3_1 $csnub_x $csnub_y w $csnub_side l $csnub_side
lassign [mim_top $csnub_x $csnub_y $csnub_side] x1 y1 x2 y2
rect m4 $rsnub_left [expr {$rsnub_y + $rsnub_end + 0.1}] $rsnub_right [expr {$rsnub_y + $rsnub_end + 1.9}]
rect m4 $x1 [expr {$rsnub_y + $rsnub_end + 0.1}] [expr {$x1 + 6.0}] [expr {$y1 + 1.0}]

# the return strap passes left of the resistor row, whose stacks carry metal3
set csnub_left  [expr {$csnub_x - $csnub_half_x}]
set return_left [expr {min($csnub_left, $rsnub_left - 0.6)}]
set return_y    {15.0 16.6}
rect m3 [expr {$return_left - 1.0}] [lindex $return_y 0] $return_left [expr {$csnub_y - $csnub_half_y + 0.5}]
rect m3 [expr {$return_left - 1.0}] [expr {$csnub_y - $csnub_half_y}] [expr {$csnub_left + 0.5}] [expr {$csnub_y - $csnub_half_y + 0.5}]
stack m3 m5 [expr {$return_left - 1.9}] [lindex $return_y 0] [expr {$return_left - 0.1}] [expr {[lindex $return_y 1] + 0.2}]

# ----------------------------------------------------------------------------
# CCAS and vcas
# ----------------------------------------------------------------------------
# CCAS sits below the right half of the M1 row, beside the src pin, so the
# return of the source coil and the cascode bypass meet at one place. Its
# capm keeps 1.34 um from unrelated metal3 (capm.11), so vcas drops to the
# metal4 bar above the units.

lassign [mim_half $ccas_side] ccas_half_x ccas_half_y
set ccas_y [expr {$ring_bottom - 0.9 - $ccas_half_y}]
set ccas_first [expr {$neck_half + 0.9 + $ccas_half_x}]
set ccas_x [mim_row xccas $ccas_side $ccas_units $ccas_first $ccas_y 1.0]

# vss_rf leaves on a tab below the bottom plates, where the snubber return
# comes in on metal5
set ccas_bottom [expr {$ccas_y - $ccas_half_y}]
set ccas_tab    [lindex $ccas_x 0]
set return_x    {35.0 36.6}
rect m3 [expr {$ccas_tab - 2.0}] [expr {$ccas_bottom - 3.1}] [expr {$ccas_tab + 2.0}] [expr {$ccas_bottom + 0.1}]
stack m3 m5 [expr {$ccas_tab - 1.0}] [expr {$ccas_bottom - 3.1}] [expr {$ccas_tab + 1.0}] [expr {$ccas_bottom - 1.3}]
rect m5 [expr {$ccas_tab - 1.0}] [expr {$ccas_bottom - 3.1}] [lindex $return_x 1] [expr {$ccas_bottom - 1.5}]
rect m5 [lindex $return_x 0] [expr {$ccas_bottom - 3.1}] [lindex $return_x 1] [lindex $return_y 1]
rect m5 [expr {$return_left - 1.9}] [lindex $return_y 0] [lindex $return_x 1] [lindex $return_y 1]

set vcas_bar {-5.0 -4.2}
set vcas_x   34.2
foreach x $ccas_x {
    lassign [mim_top $x $ccas_y $ccas_side] x1 y1 x2 y2
    rect m4 $x1 [expr {$y2 - 1.0}] [expr {$x1 + 6.0}] [lindex $vcas_bar 1]
}
rect m4 [lindex [mim_top [lindex $ccas_x 0] $ccas_y $ccas_side] 0] [lindex $vcas_bar 0] \
    [expr {$rsense_x + 0.4}] [lindex $vcas_bar 1]

rect m2 $vr2 [expr {$row_m2 + 3.8}] [expr {$vcas_x + 0.4}] [expr {$row_m2 + 4.6}]
rect m2 [expr {$vcas_x - 0.4}] -3.9 [expr {$vcas_x + 0.4}] [expr {$row_m2 + 4.6}]
stack m2 m4 [expr {$vcas_x - 0.4}] -3.9 [expr {$vcas_x + 0.4}] -3.1
rect m4 [expr {$vcas_x - 0.4}] [lindex $vcas_bar 0] [expr {$vcas_x + 0.4}] -3.1

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# One row right of the arrays, each device in its own ring. Drains and
# sources rise on metal2 to their lines above, gates fall to theirs below.
# The rings are joined to the array ring in locali.

set switch_y      6.0
set vcas_line_y   11.6
set sense_feed_y  19.2
set gate_lines    [dict create en_b 1.0 sen 2.2 sen_b 3.4]

rect m3 [expr {$vcas_x - 0.4}] [expr {$vcas_line_y - 0.3}] [expr {$band_right}] [expr {$vcas_line_y + 0.3}]
rect via2 [expr {$vcas_x - 0.34}] [expr {$vcas_line_y - 0.24}] [expr {$vcas_x + 0.34}] [expr {$vcas_line_y + 0.24}]
dict for {name y} $gate_lines {
    rect m3 [expr {[lindex $switch_x 1] - 0.5}] [expr {$y - 0.3}] $band_right [expr {$y + 0.3}]
}

# terminal rising from a column to a line at y
proc rise {x top y {via via2}} {
    column_via $x [expr {$top - 0.4}] [expr {$top - 0.1}]
    rect m2 [expr {$x - 0.14}] [expr {$top - 0.46}] [expr {$x + 0.14}] [expr {$y + 0.3}]
    if {$via eq "via2"} {
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.24}] [expr {$x + 0.14}] [expr {$y + 0.24}]
    }
}

# gate falling from the lower head at y_head to a line at y
proc fall {x head y} {
    rect m1 [expr {$x - 0.16}] [expr {$head - 0.5}] [expr {$x + 0.16}] [expr {$head + 0.1}]
    rect via1 [expr {$x - 0.13}] [expr {$head - 0.44}] [expr {$x + 0.13}] [expr {$head - 0.18}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$head - 0.12}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.24}] [expr {$x + 0.14}] [expr {$y + 0.24}]
}

# source to the device's own ring in locali
proc source_to_ring {x column ring_w y} {
    rect li [expr {$x - $ring_w + 0.1}] [expr {$y - 0.2}] [expr {$x + $column}] [expr {$y + 0.2}]
}

#   name     x index  generator                      w  l     column ring_w ring_h head
set switches {
    xmvcas   0  sky130_fd_pr__nfet_01v8       1  1     0.645  1.3   1.37   0.775
    xmvcoff  1  sky130_fd_pr__nfet_01v8       2  0.15  0.22   0.875 1.87   1.275
    xmvboff  2  sky130_fd_pr__nfet_01v8       2  0.15  0.22   0.875 1.87   1.275
    xmsoff   3  sky130_fd_pr__nfet_01v8       1  0.15  0.22   0.875 1.37   0.775
    xmtgn    4  sky130_fd_pr__nfet_01v8       1  0.15  0.22   0.875 1.37   0.775
    xmtgp    5  sky130_fd_pr__pfet_01v8_lvt   2  0.35  0.32   0.975 1.915  1.32
}
set ring_edges {}
foreach {name index generator width length column ring_w ring_h head} $switches {
    set x [lindex $switch_x $index]
    draw::device $name $generator $x $switch_y w $width l $length nf 1 guard 1
    set top [expr {$switch_y + $width / 2.0}]
    rect m1 [expr {$x - 0.145}] [expr {$switch_y + $head - 0.115}] [expr {$x + 0.145}] [expr {$switch_y + $head + 0.3}]
    lappend ring_edges [list [expr {$x - $ring_w}] [expr {$x + $ring_w}]]
    switch $name {
        xmvcas {
            source_to_ring $x -$column $ring_w $switch_y
            rect m1 [expr {$x + 0.2}] [expr {$switch_y + 0.3}] [expr {$x + $column + 0.115}] [expr {$switch_y + 0.89}]
            rise [expr {$x + $column}] $top $vcas_line_y
        }
        xmvcoff {
            source_to_ring $x -$column $ring_w $switch_y
            rise [expr {$x + $column}] $top $vcas_line_y
            fall $x [expr {$switch_y - $head}] [dict get $gate_lines en_b]
        }
        xmvboff {
            source_to_ring $x -$column $ring_w $switch_y
            rise [expr {$x + $column}] $top $vb_y
            fall $x [expr {$switch_y - $head}] [dict get $gate_lines en_b]
        }
        xmsoff {
            source_to_ring $x -$column $ring_w $switch_y
            rise [expr {$x + $column}] $top $sense_gate_y
            fall $x [expr {$switch_y - $head}] [dict get $gate_lines sen_b]
        }
        xmtgn {
            rise [expr {$x - $column}] $top $sense_gate_y
            rise [expr {$x + $column}] $top $sense_feed_y none
            fall $x [expr {$switch_y - $head}] [dict get $gate_lines sen]
        }
        xmtgp {
            rise [expr {$x - $column}] $top $sense_gate_y
            rise [expr {$x + $column}] $top $sense_feed_y none
            fall $x [expr {$switch_y - $head}] [dict get $gate_lines sen_b]
        }
    }
}

# nfet rings joined to each other and to the array ring
set previous $ring_x
foreach edges [lrange $ring_edges 0 4] {
    lassign $edges left right
    rect li [expr {$previous - 0.1}] [expr {$switch_y - 0.2}] [expr {$left + 0.1}] [expr {$switch_y + 0.2}]
    set previous $right
}

# pfet ring on vdd
set pfet_ring [lindex $ring_edges 5 1]
rect mcon [expr {$pfet_ring - 0.17}] [expr {$switch_y - 1.0}] $pfet_ring [expr {$switch_y + 1.0}]
rect m1 [expr {$pfet_ring - 0.2}] [expr {$switch_y - 1.06}] [expr {$pfet_ring + 0.03}] [expr {$switch_y + 1.06}]

# RSENSE, vcas end down on the CCAS bar and sense_feed end up
draw::device xrsense sky130_fd_pr__res_high_po_0p35 $rsense_x [expr {[lindex $vcas_bar 0] + 0.4 + 10.5}] \
    w 0.35 l 19 guard 0
set rsense_y [expr {[lindex $vcas_bar 0] + 0.4 + 10.5}]
stack m1 m4 [expr {$rsense_x - 0.4}] [expr {$rsense_y - 11.35}] [expr {$rsense_x + 0.4}] [expr {$rsense_y - 9.65}]
stack m1 m2 [expr {$rsense_x - 0.4}] [expr {$rsense_y + 9.65}] [expr {$rsense_x + 0.4}] [expr {$rsense_y + 11.35}]
rect m2 [expr {[lindex $switch_x 4] + 0.22 - 0.14}] [expr {$sense_feed_y - 0.3}] [expr {$rsense_x + 0.4}] [expr {$sense_feed_y + 0.3}]
rect m2 [expr {$rsense_x - 0.4}] [expr {$rsense_y + 9.65}] [expr {$rsense_x + 0.4}] [expr {$sense_feed_y + 0.3}]

# ----------------------------------------------------------------------------
# Drain supply decoupling
# ----------------------------------------------------------------------------
# A bank right of the switches. The top MIM row and the bottom left unit
# are the VSS branch, the other three bottom units the VSS_RF branch. The
# resistors stand between the rows, with vdd_core on a metal5 plate over
# them, dec_vss on a metal4 strip above and dec_rf on one below.

lassign [mim_half $cdec_side] cdec_half_x cdec_half_y
set cdec_first  [expr {$bank_left + $cdec_half_x}]
set cdec_pitch  [expr {2 * $cdec_half_x + 1.0}]
set cdec_top_y  [expr {$cout_top - $cdec_half_y}]
set cdec_bot_y  -16.0
set cdec_top_x  [mim_row xcdec_vss $cdec_side 4 $cdec_first $cdec_top_y 1.0]
draw::device xcdec_vss_5 sky130_fd_pr__cap_mim_m3_1 $cdec_first $cdec_bot_y w $cdec_side l $cdec_side
# the unit beside the VSS_RF units keeps capm.11 from their bottom plates
set cdec_rf_x   [mim_row xcdec_rf $cdec_side 3 [expr {$cdec_first + $cdec_pitch + 0.6}] $cdec_bot_y 1.0]

# resistor row and its strips
set rdec_y      5.9
set rdec_first  [expr {$bank_left + 11.4}]
set rdec_x {}
for {set index 0} {$index < $dec_vss_units + $dec_rf_units} {incr index} {
    set gap [expr {$index >= $dec_vss_units ? 3.0 : 0.0}]
    lappend rdec_x [expr {$rdec_first + $index * $rsnub_step + $gap}]
}
set dec_vss_strip [list [expr {$rdec_y + 4.5}] [expr {$rdec_y + 6.0}]]
set dec_rf_strip  [list [expr {$rdec_y - 6.0}] [expr {$rdec_y - 4.5}]]
set head_low  [list [expr {$rdec_y - $rsnub_end - 1.9}] [expr {$rdec_y - $rsnub_end - 0.1}]]
set head_high [list [expr {$rdec_y + $rsnub_end + 0.1}] [expr {$rdec_y + $rsnub_end + 1.9}]]

set index 0
foreach x $rdec_x {
    if {$index < $dec_vss_units} {
        set name xrdec_vss_[expr {$index + 1}]
        set supply_head $head_low
        set node_head   $head_high
        set strip       $dec_vss_strip
    } else {
        set name xrdec_rf_[expr {$index - $dec_vss_units + 1}]
        set supply_head $head_high
        set node_head   $head_low
        set strip       $dec_rf_strip
    }
    draw::device $name sky130_fd_pr__res_high_po_5p73 $x $rdec_y w $rsnub_width l $rsnub_length guard 0
    stack m1 m5 [expr {$x - $rsnub_half}] [lindex $supply_head 0] [expr {$x + $rsnub_half}] [lindex $supply_head 1]
    stack m1 m4 [expr {$x - $rsnub_half}] [lindex $node_head 0] [expr {$x + $rsnub_half}] [lindex $node_head 1]
    incr index
}
set rdec_left  [expr {[lindex $rdec_x 0] - $rsnub_half}]
set rdec_right [expr {[lindex $rdec_x end] + $rsnub_half}]

# The node heads of each group join their strip in one solid block. Notches
# between the heads under a strip break met4.5a in the full rule deck.
set vss_group_right [expr {[lindex $rdec_x [expr {$dec_vss_units - 1}]] + $rsnub_half}]
set rf_group_left   [expr {[lindex $rdec_x $dec_vss_units] - $rsnub_half}]
rect m4 $rdec_left [lindex $head_high 0] $vss_group_right [lindex $dec_vss_strip 1]
rect m4 $rf_group_left [lindex $dec_rf_strip 0] $rdec_right [lindex $head_low 1]
rect m5 [expr {$rdec_left - 0.2}] [lindex $head_low 0] [expr {$rdec_right + 0.2}] [lindex $head_high 1]

# top plates: the top row down to dec_vss, the bottom left unit up the
# left edge past the resistors, the VSS_RF units up to dec_rf
set bank_right [expr {[lindex $cdec_top_x end] + $cdec_half_x}]
rect m4 [lindex [mim_top $cdec_first $cdec_top_y $cdec_side] 0] [lindex $dec_vss_strip 0] \
    $bank_right [lindex $dec_vss_strip 1]
foreach x $cdec_top_x {
    lassign [mim_top $x $cdec_top_y $cdec_side] x1 y1 x2 y2
    rect m4 $x1 [lindex $dec_vss_strip 0] [expr {$x1 + 6.0}] [expr {$y1 + 1.0}]
}
lassign [mim_top $cdec_first $cdec_bot_y $cdec_side] x1 y1 x2 y2
rect m4 $x1 [expr {$y2 - 1.0}] [expr {$x1 + 6.0}] [lindex $dec_vss_strip 1]
rect m4 [lindex [mim_top [lindex $cdec_rf_x 0] $cdec_bot_y $cdec_side] 0] [lindex $dec_rf_strip 0] \
    $bank_right [lindex $dec_rf_strip 1]
foreach x $cdec_rf_x {
    lassign [mim_top $x $cdec_bot_y $cdec_side] x1 y1 x2 y2
    rect m4 $x1 [expr {$y2 - 1.0}] [expr {$x1 + 6.0}] [lindex $dec_rf_strip 1]
}

# bottom plates: the VSS units joined down the left edge and fed from the
# array ring on metal4, the VSS_RF units on tabs to the snubber return
set bank_vss_x [list [expr {$bank_left - 1.5}] [expr {$bank_left + 0.1}]]
rect m3 [lindex $bank_vss_x 0] [expr {$cdec_bot_y - $cdec_half_y}] \
    [lindex $bank_vss_x 1] [expr {$cdec_top_y + $cdec_half_y}]
set bank_vss_y {7.0 8.0}
stack m1 m4 [expr {$ring_x - 0.2}] [lindex $bank_vss_y 0] [expr {$ring_x + 0.8}] [lindex $bank_vss_y 1]
rect m4 [expr {$ring_x - 0.2}] [lindex $bank_vss_y 0] [expr {[lindex $bank_vss_x 0] + 0.8}] [lindex $bank_vss_y 1]
stack m3 m4 [lindex $bank_vss_x 0] [lindex $bank_vss_y 0] [expr {[lindex $bank_vss_x 0] + 0.8}] [lindex $bank_vss_y 1]

set rf_tab_y {-35.0 -33.4}
set cdec_bottom [expr {$cdec_bot_y - $cdec_half_y}]
foreach x $cdec_rf_x {
    rect m3 [expr {$x - 2.0}] [lindex $rf_tab_y 0] [expr {$x + 2.0}] [expr {$cdec_bottom + 0.1}]
    stack m3 m5 [expr {$x - 1.0}] [lindex $rf_tab_y 0] [expr {$x + 1.0}] [lindex $rf_tab_y 1]
}
rect m5 [lindex $return_x 0] [lindex $rf_tab_y 0] [expr {[lindex $cdec_rf_x end] + 1.0}] [lindex $rf_tab_y 1]
rect m5 [lindex $return_x 0] [lindex $rf_tab_y 0] [lindex $return_x 1] [expr {$ccas_bottom - 1.5}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

draw::label rf_in  m4 [expr {[lindex $cin_x 0] - 5.0}] $rf_in_y
draw::label gate   m3 $rg_x [expr {$rg_y - 20.5}]
draw::label rf_out m3 0 [expr {$cout_top - 0.5}]
draw::label src    m4 0 [expr {$block_bottom + 0.5}]
draw::label drn    m4 [lindex $drn_fingers 0] [expr {$drn_top - 0.5}]
draw::label vb     m3 [expr {[lindex $switch_x 2] + 0.2}] $vb_y
draw::label vcas   m3 [expr {$band_right - 0.3}] $vcas_line_y
draw::label atest  m3 [expr {$band_right - 0.3}] $atest_y
draw::label en_b   m3 [expr {$band_right - 0.3}] [dict get $gate_lines en_b]
draw::label sen    m3 [expr {$band_right - 0.3}] [dict get $gate_lines sen]
draw::label sen_b  m3 [expr {$band_right - 0.3}] [dict get $gate_lines sen_b]
draw::label vdd    m1 [expr {$pfet_ring - 0.085}] $switch_y
draw::label vss    m1 [expr {-$ring_x + 0.6}] 0
draw::label vdd_core m5 [expr {($rdec_left + $rdec_right) / 2.0}] $rdec_y
draw::label vss_rf m3 [lindex $ccas_x 0] [expr {$ccas_y - $ccas_half_y - 0.5}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
puts "lna_core: [drc list count total] Magic DRC errors"
foreach {rule boxes} [drc listall why] {
    puts "lna_core: [llength $boxes] x $rule"
    foreach box [lrange $boxes 0 5] { puts "lna_core:     [lmap v $box {expr {$v * 0.005}}]" }
}
gds write lna_core
quit -noprompt
