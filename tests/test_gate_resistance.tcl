# ----------------------------------------------------------------------------
# test_gate_resistance.tcl : gate resistance estimate of the span record
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source [file join $root sweeps record_lib.tcl]
source [file join $root sweeps gate_resistance.tcl]

proc close_to {value expected} {
    return [expr {abs($value - $expected) <= 1e-9}]
}

proc expect_error {case script pattern} {
    set failed [catch {uplevel 1 $script} message]
    report $case [expr {$failed && [string match $pattern $message]}] \
        "expected an error like \"$pattern\", got \"$message\""
}

set tech      [record::read_text tests/cases/gate_tech.txt]
set schematic [record::read_text tests/cases/gate_schematic.spice]
set layout    [record::read_text tests/cases/gate_layout.tcl]

# ----------------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------------

set kit [gate::kit $tech]
report kit_first_style [expr {[dict get $kit poly_sheet] == 48 && [dict get $kit poly_cut] == 150
    && [dict get $kit mcon_cut] == 10}] "read $kit"
expect_error kit_missing {gate::kit [string map {mcon mcut} $tech]} "no mcon_cut*"

# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
# M1: 5/0.2 um fingers fed at both ends, 48*25/12/2 = 50 and 160/4 = 40 ohm.
# M2: one 4/0.5 um finger fed at one end, 48*8/3 = 128 and 160 ohm.

set estimate [gate::estimate $kit $schematic $layout]
report m1_units [expr {[dict get $estimate m1 units] == 2 && [dict get $estimate m1 ends] == 2}] \
    "read [dict get $estimate m1]"
report m1_poly     [close_to [dict get $estimate m1 poly] 50] "poly [dict get $estimate m1 poly]"
report m1_contacts [close_to [dict get $estimate m1 contacts] 40] "contacts [dict get $estimate m1 contacts]"
report m2_one_end  [expr {[dict get $estimate m2 ends] == 1}] "ends [dict get $estimate m2 ends]"
report m2_unit     [close_to [dict get $estimate m2 unit] 288] "unit [dict get $estimate m2 unit]"

expect_error no_via {gate::estimate $kit $schematic [regsub -all -line {^.*gate_via.*fingers_m2.*$} $layout ""]} \
    "no gate_via on the m2 row"
expect_error unfed_bar {gate::estimate $kit $schematic [regsub -all -line {^.*gate_bar.*fingers_m2 -1$} $layout ""]} \
    "fed end -1 of the m2 row has no gate bar"
set mixed [string map {".ends" "xm2_2 d bias mid b sky130_fd_pr__nfet_01v8 l=0.5 w=6 nf=1\n.ends"} $schematic]
expect_error mixed_units {gate::estimate $kit $mixed $layout} \
    "M2: 2 units of 2 sizes"

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

set placed [gate::place $schematic $estimate scale]
report place_count [expr {[regexp -all -line {^rxm[12]_\d+_gate } $placed] == 3}] "placed:\n$placed"
report place_m1 [expr {[string first "rxm1_2_gate g xm1_2_gate {scale*90.0}\nxm1_2 mid xm1_2_gate s b" $placed] >= 0}] \
    "placed:\n$placed"
report place_m2 [expr {[string first "rxm2_1_gate bias xm2_1_gate {scale*288.0}" $placed] >= 0}] "placed:\n$placed"
report place_other [expr {[string first "xmb_1 bias bias s b" $placed] >= 0}] "MB was moved"
expect_error place_short {gate::place $schematic [dict set estimate m1 units 3] scale} "3 gate resistors placed for 4 units"

finish
