# ----------------------------------------------------------------------------
# test_trim_search.tcl : tester trim search on known current tables
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source [file join $root trim trim_lib.tcl]

proc close_to {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Table of offset + slope x code, in A.
proc line_table {offset slope} {
    set table [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set table $code [expr {$offset + $slope*$code}]
    }
    return $table
}

proc expect_code {case table code} {
    if {[catch {trim::nearest_code $table} got]} {
        report $case 0 $got
    } else {
        report $case [expr {$got == $code}] "code $got, expected $code"
    }
}

proc expect_error {case script pattern} {
    set failed [catch {uplevel 1 $script} message]
    report $case [expr {$failed && [string match $pattern $message]}] \
        "expected an error like \"$pattern\", got \"$message\""
}

# ----------------------------------------------------------------------------
# Trim rule
# ----------------------------------------------------------------------------

# 4.46 mA below against 4.59 mA above, then 4.41 below against 4.54 above
expect_code nearest_from_below [line_table 3.68e-3 0.13e-3] 6
expect_code nearest_from_above [line_table 3.63e-3 0.13e-3] 7
expect_code nearest_falling    [line_table 5.76e-3 -0.13e-3] 10

# 4.4 and 4.6 mA either way round go to the lower code
expect_code tie_rising  [line_table 3.6e-3 0.2e-3] 4
expect_code tie_falling [line_table 5.4e-3 -0.2e-3] 4

# every current too high, every current too low
expect_code end_low  [line_table 4.8e-3 0.1e-3] 0
expect_code end_high [line_table 2.0e-3 0.1e-3] 15
report range_end_names [expr {[string match "*low end*" [trim::range_end 0]]
    && [string match "*high end*" [trim::range_end 15]] && [trim::range_end 7] eq ""}] \
    "range_end does not name codes 0 and 15 alone"

set short [line_table 3.6e-3 0.1e-3]
dict unset short 12
expect_error missing_code {trim::nearest_code $short} "*no code 12*"
set broken [line_table 3.6e-3 0.1e-3]
dict set broken 5 4.5e-3x
expect_error garbled_current {trim::nearest_code $broken} "*code 5*"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

report untrimmed_high [close_to [trim::signed_error_pct 4.68e-3] 4.0] "4.68 mA is +4 %"
report untrimmed_low  [close_to [trim::signed_error_pct 4.32e-3] -4.0] "4.32 mA is -4 %"

# worst high side and worst low side, each in both orders
report error_high_first [close_to [trim::worst_error_pct {4.62e-3 4.5e-3 4.41e-3}] 2.666667 1e-5] "worst of 4.62, 4.5, 4.41 mA"
report error_high_last  [close_to [trim::worst_error_pct {4.41e-3 4.5e-3 4.62e-3}] 2.666667 1e-5] "worst of 4.41, 4.5, 4.62 mA"
report error_low_first  [close_to [trim::worst_error_pct {4.37e-3 4.5e-3 4.55e-3}] 2.888889 1e-5] "worst of 4.37, 4.5, 4.55 mA"
report error_low_last   [close_to [trim::worst_error_pct {4.55e-3 4.5e-3 4.37e-3}] 2.888889 1e-5] "worst of 4.55, 4.5, 4.37 mA"
expect_error error_empty {trim::worst_error_pct {}} "no currents*"

# drain offsets, the largest below and above in both orders
report offset_middle      [close_to [lindex [trim::drain_offsets_mv {0.30 0.32 0.33} {0.31 0.33 0.30}] 0] -10.0 1e-6] "offset at 1.8 V"
report offset_below_first [close_to [lindex [trim::drain_offsets_mv {0.28 0.32 0.33} {0.30 0.33 0.32}] 1] -20.0 1e-6] "largest offset -20 mV first"
report offset_below_last  [close_to [lindex [trim::drain_offsets_mv {0.33 0.32 0.28} {0.32 0.33 0.30}] 1] -20.0 1e-6] "largest offset -20 mV last"
report offset_above_first [close_to [lindex [trim::drain_offsets_mv {0.36 0.32 0.31} {0.33 0.33 0.32}] 1] 30.0 1e-6] "largest offset +30 mV first"
report offset_above_last  [close_to [lindex [trim::drain_offsets_mv {0.31 0.32 0.36} {0.32 0.33 0.33}] 1] 30.0 1e-6] "largest offset +30 mV last"
expect_error offset_short {trim::drain_offsets_mv {0.3 0.3} {0.3 0.3}} "drain offsets need*"

report drift_cold_worst [close_to [trim::drift_pct 4.5e-3 {4.62e-3 4.45e-3}] 2.666667 1e-5] "drift of 4.62 and 4.45 mA"
report drift_hot_worst  [close_to [trim::drift_pct 4.5e-3 {4.45e-3 4.62e-3}] 2.666667 1e-5] "drift of 4.45 and 4.62 mA"
report drift_reference  [close_to [trim::drift_pct 4.0e-3 {4.2e-3 3.9e-3}] 5.0 1e-6] "drift is taken against the 27 C current"

# ----------------------------------------------------------------------------
# Parsing and pipe
# ----------------------------------------------------------------------------

report value_read [close_to [trim::value {"x = 1" "trim_core = 4.512e-03"} trim_core] 4.512e-3 1e-12] "trim_core not read"
expect_error value_garbled {trim::value {"trim_core = 4.51.2e-03"} trim_core} "garbled*"
expect_error value_missing {trim::value {"trim_other = 1"} trim_core} "0 values*"
expect_error value_twice   {trim::value {"trim_core = 1" "trim_core = 2"} trim_core} "2 values*"

proc fake_session {mode} {
    set folder [file join $::root build tests trim_fake]
    file mkdir $folder
    return [trim::spice_open [list tclsh tests/cases/trim_fake_spice.tcl $mode] [file join $folder $mode.log]]
}

proc fake_value {mode} {
    set session [fake_session $mode]
    set reply [trim::spice_send session "print trim_core"]
    set value [trim::value $reply trim_core]
    trim::spice_close session
    return $value
}

report pipe_good [close_to [fake_value good] 4.512e-3 1e-12] "value through the pipe"
expect_error pipe_garbled {fake_value garbled} "garbled*"
expect_error pipe_twice   {fake_value twice} "2 values*"
expect_error pipe_error   {fake_value error} "ngspice: Error*"
expect_error pipe_early   {fake_value early} "*closed the pipe*"
expect_error pipe_exit    {fake_value bad_exit} "ngspice ended badly*"

# ----------------------------------------------------------------------------
# Whole search on stand-in cells
# ----------------------------------------------------------------------------
# The stand-in header is at 85 C and 1.62 V, so these figures hold only if the
# search sets 27 C and 1.8 V itself.

proc search {case offset slope supply drift curve {cells tests/cases/trim_cells.spice} {header tests/cases/trim_header.spice}} {
    set folder [file join $::root build tests trim_$case]
    file mkdir $folder
    set netlist $cells
    if {[file exists $cells]} {
        set netlist [fill_template $cells [file join $folder cells.spice] \
            [list @OFFSET@ $offset @SLOPE@ $slope @SUPPLY@ $supply @DRIFT@ $drift @CURVE@ $curve]]
    }
    set status [catch {
        exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
            tclsh trim/trim_search.tcl 2>@1
    } output]
    return [list $status $output]
}

proc expect_search {case offset slope supply drift curve expected} {
    lassign [search $case $offset $slope $supply $drift $curve] status output
    if {$status} {
        report $case 0 "search failed: [lindex [split $output \n] end]"
        return
    }
    set wrong {}
    dict for {name value} $expected {
        if {[catch {figure $output $name} got] || ![close_to $got $value 1e-3]} {
            lappend wrong "$name $got, expected $value"
        }
    }
    report $case [expr {[llength $wrong] == 0}] [join $wrong "; "]
}

# codes 9 and 10 give 4.42 and 4.55 mA, and the worst is at 1.98 V and -40 C
expect_search search_rising 3.25e-3 0.13e-3 0.5e-3 2e-6 0 \
    {code 10 error_pct 3.1111 untrimmed_error_pct -4.6667 drift_pct 2.9451 vd_m1_v 0.282 vd_mb_v 0.341 vd_offset_mv -50.0 vd_offset_worst_mv -59.0}

# falling table with code 14 at 4.48 mA, and the worst is at 1.62 V and 85 C
expect_search search_falling 6.3e-3 -0.13e-3 0.5e-3 2e-6 1e-8 \
    {code 14 error_pct 2.4444 untrimmed_error_pct 16.8889 drift_pct 3.3402 vd_m1_v 0.282 vd_mb_v 0.341 vd_offset_mv -50.0 vd_offset_worst_mv -59.0}

# every code too high
expect_search search_end 4.9e-3 0.1e-3 0 0 0 \
    {code 0 error_pct 8.8889 untrimmed_error_pct 26.6667 drift_pct 0 vd_m1_v 0.282 vd_mb_v 0.341 vd_offset_mv -50.0 vd_offset_worst_mv -59.0}
lassign [search search_end_log 4.9e-3 0.1e-3 0 0 0] status output
report search_end_named [expr {!$status && [string match "*code 0 is the low end*" $output]}] "end of range not named"

# missing netlist, cells that ngspice cannot read
lassign [search missing_netlist 0 0 0 0 0 tests/cases/trim_no_such_cells.spice] status output
report missing_netlist [expr {$status && ![has_figure $output code]}] "a search ran without its netlist"
lassign [search garbled_cells 3.25e-3 0.13e-3 0 0 0 tests/cases/trim_cells_garbled.spice] status output
report garbled_cells [expr {$status && ![has_figure $output code]}] "a search ran on cells that ngspice rejects"

finish
