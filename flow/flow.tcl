# ----------------------------------------------------------------------------
# flow.tcl : lna_ctrl through the stock OpenROAD flow for signoff
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here flow_lib.tcl]

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# Every product of the flow goes under WORK_HOME in the run folder, and
# FLOW_HOME is only read.

set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
file delete -force $work
file mkdir $work
set log [file join $work make.log]
set logs    [file join $work logs sky130hd lna_ctrl base]
set reports [file join $work reports sky130hd lna_ctrl base]

set start [clock milliseconds]
set status [catch {
    exec make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $here config.mk] \
        WORK_HOME=$work \
        NUM_CORES=2 \
        [file join $logs 6_report.log] >& $log
}]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} {
    set lines [split [string trim [read_text $log]] \n]
    fail "the flow failed after [format %.0f $seconds] s:\n[join [lrange $lines end-14 end] \n]"
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

if {[catch {
    set slacks [flow_corner_slack [read_text [file join $reports 6_corner_slack.rpt]]]
    set worst  [flow_worst_slack $slacks {slow fast}]
    set violations [flow_route_violations \
        [read_text [file join $logs 5_2_route.json]] \
        [read_text [file join $reports 5_route_drc.rpt]]]
} message]} {
    fail $message
}

foreach corner {slow fast} {
    puts [format "lna_ctrl flow %s corner: setup slack %.4f ns, hold slack %.4f ns" $corner \
        [dict get $slacks $corner setup] [dict get $slacks $corner hold]]
}
puts [format "lna_ctrl flow wall time: %.0f s" $seconds]
puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
puts [format "hold_slack_ns = %.4f" [dict get $worst hold]]
puts "route_violations = $violations"
