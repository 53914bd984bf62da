# ----------------------------------------------------------------------------
# flow_lib.tcl : reads the reports of the lna_ctrl flow
# ----------------------------------------------------------------------------

# Slack in ns of each corner and check from 6_corner_slack.rpt, as a dict
# corner -> check -> slack. A slack of 1e20 or more means that no path was
# timed, which is an error.
proc flow_corner_slack {text} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set slacks [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^(\\S+)\\s+(setup|hold)\\s+($number)\\s*\$" $line -> corner check value]} {
            error "unparsed slack line: $line"
        }
        if {abs($value) >= 1e20} {
            error "no timed path for $check at $corner"
        }
        if {[dict exists $slacks $corner $check]} {
            error "$check slack of $corner given twice"
        }
        dict set slacks $corner $check $value
    }
    return $slacks
}

# Worst setup and hold slack over the corners, each of which must be there.
proc flow_worst_slack {slacks corners} {
    set worst [dict create]
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $slacks $corner $check]} {
                error "no $check slack for $corner"
            }
            set value [dict get $slacks $corner $check]
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# Violations left by the detailed router: the count in the route step's
# metrics, checked against the violations listed in its DRC report.
proc flow_route_violations {metrics_text report_text} {
    set counts [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\}\s]+)} $metrics_text]
    if {[llength $counts] != 2} {
        error "no single detailedroute__route__drc_errors in the route metrics"
    }
    set count [lindex $counts 1]
    if {![regexp {^[0-9]+$} $count]} {
        error "route violation count is not a whole number: $count"
    }
    set listed [regexp -all -line {^\s*violation type:} $report_text]
    return [expr {max([scan $count %d], $listed)}]
}

proc flow_read {path} {
    if {[catch {open $path r} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Figures of a finished run from its log and report folders, as a dict of
# setup, hold and violations.
proc flow_results {logs reports corners} {
    set slacks [flow_corner_slack [flow_read [file join $reports 6_corner_slack.rpt]]]
    set worst  [flow_worst_slack $slacks $corners]
    dict set worst violations [flow_route_violations \
        [flow_read [file join $logs 5_2_route.json]] \
        [flow_read [file join $reports 5_route_drc.rpt]]]
    dict set worst slacks $slacks
    return $worst
}
