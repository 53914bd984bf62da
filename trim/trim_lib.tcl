# ----------------------------------------------------------------------------
# trim_lib.tcl : tester trim rule, figures and ngspice pipe
# ----------------------------------------------------------------------------

namespace eval trim {
    variable target 4.5e-3
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Lines of an ngspice transcript that make its results worthless.
    variable failure {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid|[Uu]ndefined parameter|Unable to open|Could not find|[Uu]nknown subckt|Too (few|many) parameters|Transient op started|[Ss]ingular matrix}
}

# ----------------------------------------------------------------------------
# Trim rule
# ----------------------------------------------------------------------------

# Takes a dict of code to VDD_CORE current (A) holding every code 0 to 15 and
# returns the code nearest the target. Currents within 1 pA of each other are
# a tie, and a tie goes to the lower code.
proc trim::nearest_code {table {target 4.5e-3}} {
    set best -1
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $table $code]} {
            error "the current table has no code $code"
        }
        set current [dict get $table $code]
        if {![string is double -strict $current] || $current <= 0} {
            error "code $code has no usable current ($current)"
        }
        set distance [expr {abs($current - $target)}]
        if {$best < 0 || $distance < $nearest - 1e-12} {
            set best $code
            set nearest $distance
        }
    }
    return $best
}

# Names the end of the trim range, or returns an empty string.
proc trim::range_end {code} {
    switch -- $code {
        0  { return "code 0 is the low end of the trim range" }
        15 { return "code 15 is the high end of the trim range" }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc trim::signed_error_pct {current {target 4.5e-3}} {
    return [expr {($current/$target - 1)*100}]
}

proc trim::worst_error_pct {currents {target 4.5e-3}} {
    if {[llength $currents] == 0} {
        error "no currents for the error after trim"
    }
    set worst 0.0
    foreach current $currents {
        set worst [expr {max($worst, abs([trim::signed_error_pct $current $target]))}]
    }
    return $worst
}

# M1 less MB drain voltage in mV at the middle supply, and the one of the
# largest magnitude over the supplies, sign kept
proc trim::drain_offsets_mv {drains_m1 drains_mb} {
    if {[llength $drains_m1] != 3 || [llength $drains_mb] != 3} {
        error "drain offsets need three supplies of each drain"
    }
    set worst 0.0
    foreach drain_m1 $drains_m1 drain_mb $drains_mb {
        set offset [expr {1e3 * ($drain_m1 - $drain_mb)}]
        if {abs($offset) > abs($worst)} { set worst $offset }
    }
    set middle [expr {1e3 * ([lindex $drains_m1 1] - [lindex $drains_mb 1])}]
    return [list $middle $worst]
}

proc trim::drift_pct {reference currents} {
    if {[llength $currents] == 0} {
        error "no currents for the drift"
    }
    set worst 0.0
    foreach current $currents {
        set worst [expr {max($worst, abs(($current/$reference - 1)*100))}]
    }
    return $worst
}

# Returns the value of the one line "name = number" among lines. A missing,
# repeated or garbled value is an error.
proc trim::value {lines name} {
    variable number
    set found {}
    foreach line $lines {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*$" $line -> text]} {
            if {![regexp "^$number\$" $text]} {
                error "garbled value of $name: \"$text\""
            }
            lappend found $text
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] values of $name where one was expected"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------------
# ngspice pipe
# ----------------------------------------------------------------------------
# A session is a dict of the channel, the transcript file and a marker count.
# Every batch of commands ends with an echo of a fresh marker, and the reply
# is read line by line up to that marker, never by time.

proc trim::spice_open {command transcript} {
    set channel [open "|$command 2>@1" r+]
    fconfigure $channel -buffering line -translation lf
    set log [open $transcript w]
    return [dict create channel $channel log $log marker 0]
}

proc trim::spice_send {sessionName commands {limit 20000}} {
    variable failure
    upvar 1 $sessionName session
    dict incr session marker
    set marker "@@trim_marker [dict get $session marker]"
    set channel [dict get $session channel]
    set log [dict get $session log]
    foreach command [split $commands \n] {
        puts $log "> $command"
        if {[catch {puts $channel $command}]} {
            error "ngspice closed the pipe before \"$command\""
        }
    }
    if {[catch {puts $channel "echo $marker"; flush $channel}]} {
        error "ngspice closed the pipe before the marker"
    }
    set reply {}
    for {set count 0} {$count < $limit} {incr count} {
        if {[gets $channel line] < 0} {
            flush $log
            error "ngspice closed the pipe early, after [llength $reply] lines"
        }
        puts $log $line
        if {$line eq $marker} {
            return $reply
        }
        # The prompt line repeats the command sent, so it is not output.
        if {[regexp {^ngspice \d+ -> } $line]} {
            continue
        }
        if {[regexp $failure $line]} {
            flush $log
            error "ngspice: [string trim $line]"
        }
        lappend reply $line
    }
    error "no marker from ngspice within $limit lines"
}

proc trim::spice_close {sessionName} {
    upvar 1 $sessionName session
    set channel [dict get $session channel]
    set log [dict get $session log]
    catch {puts $channel quit; flush $channel}
    for {set count 0} {$count < 1000 && [gets $channel line] >= 0} {incr count} {
        puts $log $line
    }
    close $log
    if {[catch {close $channel} message]} {
        error "ngspice ended badly: $message"
    }
}
