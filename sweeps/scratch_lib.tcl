# ----------------------------------------------------------------------------
# scratch_lib.tcl : records run on a scratch copy of the project
# ----------------------------------------------------------------------------

namespace eval scratch {}

proc scratch::say {message} {
    puts "[file tail $::argv0]: $message"
}

# Writes the page with its problems, and exits non-zero after any.
proc scratch::finish {page text problems} {
    record::write_text $page $text
    scratch::say "wrote $page"
    foreach problem $problems {
        puts stderr "[file tail $::argv0]: $problem"
    }
    exit [expr {[llength $problems] > 0}]
}

proc scratch::give_up {page title message} {
    scratch::finish $page "$title\n\nThe record could not be prepared, so nothing was run.\n[record::problems 1 [list $message]]" \
        [list $message]
}

# One signoff command from the copy (--out inside it), and the table and
# values that it left. Returns a dict of command, status, seconds, table,
# values and problems.
proc scratch::sim {copy arguments log} {
    set out [file join $copy [lindex $arguments [lsearch -exact $arguments --out]+1]]
    set command "signoff [join $arguments]"
    scratch::say $command
    lassign [record::run $copy $arguments $log] status seconds
    scratch::say "exit $status after [format %.0f $seconds] s"
    set problems {}
    if {$status ni {0 1}} {
        lappend problems "signoff exited with status $status, see $log"
    }
    if {![file isfile [file join $out netlists lna_core.schematic.spice]]} {
        lappend problems "lna_core was not simulated from its schematic"
    }
    set table "(signoff wrote no table)"
    set values {}
    if {[catch {
        set table [record::table_of $out]
        set values [record::values $out]
    } message]} {
        lappend problems $message
    }
    return [dict create command $command status $status seconds $seconds \
        table $table values $values problems $problems]
}

# The values of a row at one corner and one setting of a swept parameter,
# as a dict of sample (empty without mismatch) and value.
proc scratch::at {values row corner parameter setting} {
    set found [dict create]
    foreach entry $values {
        if {[dict get $entry row] eq $row && [dict get $entry corner] eq $corner
                && [regexp "^$parameter=(\\S+)\$" [dict get $entry settings] -> given] && $given == $setting} {
            dict set found [dict get $entry sample] [dict get $entry value]
        }
    }
    return $found
}
