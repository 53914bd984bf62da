# ----------------------------------------------------------------------------
# test_logic.tcl : counts of the Icarus benches of lna_ctrl
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source benches/logic/logic_lib.tcl

proc read_case {name} {
    set handle [open [file join tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

set bench [read_case logic_bench_known.log]
set reset [read_case logic_reset_known.log]

set ok [expr {![catch {logic_results $bench $reset} results]}]
report known_answer [expr {$ok && [dict get $results failures] == 3
    && [dict get $results unknown_outputs] == 12}] "got $results"

# The reset test prints no checks, so swapped logs must not pass.
report swapped_logs [catch {logic_results $reset $bench}] "swapped logs were read"

foreach {case expected} {
    garbled   "not a whole number"
    truncated "no count failures"
    twice     "printed 2 times"
    no_checks "made no checks"
} {
    set status [catch {logic_results [read_case logic_bench_$case.log] $reset} message]
    report $case [expr {$status && [string first $expected $message] >= 0}] "status $status: $message"
}

# ----------------------------------------------------------------------------
# Whole bench on copies of the RTL
# ----------------------------------------------------------------------------
# Each copy holds the benches and one version of rtl/lna_ctrl.sv.

proc run_copy {name {patch ""} {edit ""}} {
    set copy [file join $::root build tests logic_$name]
    file delete -force $copy
    file mkdir [file join $copy benches logic] [file join $copy rtl]
    foreach path [glob benches/logic/*] {
        file copy $path [file join $copy benches logic]
    }
    file copy rtl/lna_ctrl.sv [file join $copy rtl]
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy -i [file normalize $patch]
    }
    if {$edit ne ""} {
        set path [file join $copy rtl lna_ctrl.sv]
        set handle [open $path]
        set text [string map $edit [read $handle]]
        close $handle
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    set status [catch {
        exec env SIGNOFF_DIR=[file join $copy run] tclsh [file join $copy benches logic logic.tcl] 2>@1
    } output]
    return [list $status $output]
}

lassign [run_copy clean] status output
report clean_rtl [expr {!$status && [has_figure $output failures]
    && [figure $output failures] == 0 && [figure $output unknown_outputs] == 0}] \
    "status $status: [lrange [split $output \n] end-1 end]"

lassign [run_copy fault tests/faults/sense_on_in_power_down.patch] status output
report planted_fault [expr {!$status && [has_figure $output failures]
    && [figure $output failures] == 57 && [figure $output unknown_outputs] == 1036}] \
    "status $status: [lrange [split $output \n] end-1 end]"

lassign [run_copy broken "" {endmodule {}}] status output
report broken_rtl [expr {$status && ![has_figure $output failures]}] "status $status: $output"

lassign [run_copy fatal "" {endmodule "initial \$fatal(1, \"stop\");\nendmodule"}] status output
report simulation_stops [expr {$status && [string first "vvp failed" $output] >= 0
    && ![has_figure $output failures]}] "status $status: $output"

finish
