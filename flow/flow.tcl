# ----------------------------------------------------------------------------
# flow.tcl : lna_ctrl through the stock OpenROAD flow for signoff
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here flow_lib.tcl]

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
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
set log     [file join $work make.log]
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
    catch {flow_read $log} text
    set lines [split [string trim $text] \n]
    fail "the flow failed after [format %.0f $seconds] s:\n[join [lrange $lines end-14 end] \n]"
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

if {[catch {flow_results $logs $reports {slow fast}} results]} {
    fail $results
}

set slacks [dict get $results slacks]
foreach corner {slow fast} {
    puts [format "lna_ctrl flow %s corner: setup slack %.4f ns, hold slack %.4f ns" $corner \
        [dict get $slacks $corner setup] [dict get $slacks $corner hold]]
}
puts [format "lna_ctrl flow wall time: %.0f s" $seconds]
puts [format "setup_slack_ns = %.4f" [dict get $results setup]]
puts [format "hold_slack_ns = %.4f" [dict get $results hold]]
puts "route_violations = [dict get $results violations]"
