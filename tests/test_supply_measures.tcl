# ----------------------------------------------------------------------------
# test_supply_measures.tcl : supply averages on ideal loads
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

# Runs a deck and returns its exit status and what it printed
proc run_with_status {deck} {
    set folder [file join $::root build tests [file rootname [file tail $deck]]]
    file mkdir $folder
    set log [file join $folder run.log]
    set status 0
    if {[catch {exec ngspice -b [file normalize $deck] >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return [list $status $text]
}

proc expect_values {text cases} {
    foreach {case name expected} $cases {
        if {[catch {figure $text $name} value]} {
            report $case 0 $value
            continue
        }
        set tolerance [expr {1e-3 * max(abs($expected), 1e-3)}]
        report $case [expr {abs($value - $expected) <= $tolerance}] \
            "$name = $value, expected $expected"
    }
}

proc expect_stop {case deck figure_name message} {
    lassign [run_with_status $deck] status text
    set stopped [expr {$status != 0 && ![has_figure $text $figure_name]}]
    report $case [expr {$stopped && [string first $message $text] >= 0}] \
        "exit status $status, [expr {[has_figure $text $figure_name] ? "a figure was printed" : "no figure"}], message '$message' [expr {[string first $message $text] >= 0 ? "seen" : "missing"}]"
}

# ----------------------------------------------------------------------------
# Known loads
# ----------------------------------------------------------------------------
# Pin voltages sit below 1.8 V by the 0.2 ohm fixture resistors, so the
# normal-mode power is 1.79976 V x 1.2 mA + 1.7991 V x 4.5 mA.

set text [lindex [run_with_status tests/cases/supply_known.sp] 1]
expect_values $text {
    normal_power       normal_power_mw      10.255662
    normal_current     normal_current_ua    5700
    normal_core        normal_core_ma       4.5
    normal_atest       normal_atest_ua      540
    normal_atest_abs   normal_atest_abs_ua  540
    normal_sense       normal_sense_pct     20
    pd_power           pd_power_mw          0.0072
    pd_current         pd_current_ua        4
    pd_core            pd_core_ma           0.001
    pd_atest           pd_atest_ua          0.2
    pd_sense           pd_sense_pct         100
}

# ----------------------------------------------------------------------------
# Signs
# ----------------------------------------------------------------------------

set text [lindex [run_with_status tests/cases/supply_signs.sp] 1]
expect_values $text {
    sourcing_atest     sourcing_atest_ua      -450
    sourcing_atest_abs sourcing_atest_abs_ua  450
    sourcing_sense     sourcing_sense_pct     200
    idle_current       idle_current_ua        2
    idle_atest         idle_atest_ua          -0.3
    idle_sense_unset   idle_sense_set         0
}

# ----------------------------------------------------------------------------
# Missing source and bad windows
# ----------------------------------------------------------------------------

expect_stop missing_source tests/cases/supply_missing.sp missing_power_mw \
    "supply.ngs: no ATEST current measure"

proc window_deck {name lines} {
    return [fill_template tests/cases/supply_window.sp \
        [file join $::root build tests supply_window_$name.sp] \
        [list @WINDOW@ [join $lines \n]]]
}

set text [lindex [run_with_status [window_deck valid {"set supply_start = 1u" "set supply_stop = 2u"}]] 1]
expect_values $text {window_valid window_current_ua 3000}

foreach {case lines message} {
    window_past_end  {"set supply_start = 3.5u" "set supply_stop = 5u"}  "window ends after the transient"
    window_empty     {"set supply_start = 2u" "set supply_stop = 2u"}    "window is empty"
    window_reversed  {"set supply_start = 2u" "set supply_stop = 1u"}    "window is empty"
    window_negative  {"set supply_start = -1u" "set supply_stop = 1u"}   "window starts before the transient"
    window_no_start  {"set supply_stop = 2u"}                            "supply_start is not set"
    window_no_stop   {"set supply_start = 1u"}                           "supply_stop is not set"
} {
    expect_stop $case [window_deck $case $lines] window_current_ua "supply.ngs: $message"
}

finish
