# ----------------------------------------------------------------------------
# test_flow.tcl : reports of the lna_ctrl flow
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source flow/flow_lib.tcl

proc read_case {name} {
    set handle [open [file join tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc run_folder {name} {
    set folder [file join tests cases $name]
    return [flow_results [file join $folder logs] [file join $folder reports] {slow fast}]
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-9}]
}

# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------
# Setup is worst at slow and hold at fast in the first folder, and the other
# way round, with the corners listed fast first, in the second.

set ok [expr {![catch {run_folder flow_known} results]}]
report known_answer [expr {$ok && [near [dict get $results setup] 1.25]
    && [near [dict get $results hold] 0.1] && [dict get $results violations] == 0}] "got $results"

set ok [expr {![catch {run_folder flow_reversed} results]}]
report reversed_order [expr {$ok && [near [dict get $results setup] -0.4]
    && [near [dict get $results hold] 0.05] && [dict get $results violations] == 3}] "got $results"

# ----------------------------------------------------------------------------
# Broken reports
# ----------------------------------------------------------------------------

set status [catch {run_folder flow_missing} message]
report missing_report [expr {$status && [string first "cannot read" $message] >= 0}] $message

foreach {case expected} {
    garbled       "unparsed slack line"
    one_corner    "no setup slack for fast"
    unconstrained "no timed path"
} {
    set status [catch {
        flow_worst_slack [flow_corner_slack [read_case flow_slack_$case.rpt]] {slow fast}
    } message]
    report slack_$case [expr {$status && [string first $expected $message] >= 0}] "status $status: $message"
}

foreach {case expected} {
    garbled  "not a whole number"
    no_count "no single"
} {
    set status [catch {flow_route_violations [read_case flow_route_$case.json] ""} message]
    report route_$case [expr {$status && [string first $expected $message] >= 0}] "status $status: $message"
}

# A listed violation counts even where the metrics say none.
set metrics [read_case flow_known/logs/5_2_route.json]
set listed  [read_case flow_reversed/reports/5_route_drc.rpt]
set ok [expr {![catch {flow_route_violations $metrics $listed} count]}]
report route_listed [expr {$ok && $count == 3}] "got $count"

finish
