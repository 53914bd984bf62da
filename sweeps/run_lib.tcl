# ----------------------------------------------------------------------------
# run_lib.tcl : the signoff sim run of a record and its outputs
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] record_lib.tcl]

namespace eval run {}

# Runs `signoff ARGUMENTS` from the project's root and reads what it left
# in out. Returns command, date, status, seconds, table, values, netlists
# (a sentence) and problems, the outputs that could not be read.
proc run::signoff {script arguments out log} {
    set command "signoff [join $arguments]"
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    puts "$script: $command"
    lassign [record::run . $arguments $log] status seconds
    puts "$script: exit $status after [format %.0f $seconds] s"

    set problems {}
    if {$status ni {0 1}} {
        lappend problems "signoff exited with status $status, see $log"
    }
    if {[catch {record::table_of $out} table]} {
        lappend problems $table
        set table "signoff wrote no table."
    }
    if {[catch {record::values $out} values]} {
        lappend problems $values
        set values {}
    }
    if {[catch {run::netlists $out} netlists]} {
        lappend problems $netlists
        set netlists "The netlists of the run could not be read."
    }
    return [dict create command $command date $date status $status seconds $seconds \
        table $table values $values netlists $netlists problems $problems]
}

# A sentence naming the extracted and the schematic cells of a run, from
# the file names that signoff leaves in its netlists folder.
proc run::netlists {out} {
    set extracted {}
    set schematic {}
    foreach path [lsort [glob -nocomplain -directory [file join $out netlists] *.spice]] {
        set name [file tail $path]
        if {[regsub {\.schematic\.spice$} $name {} cell]} {
            lappend schematic $cell
        } else {
            lappend extracted [file rootname $name]
        }
    }
    if {![llength $extracted] && ![llength $schematic]} {
        error "no netlist in [file join $out netlists]"
    }
    set text "The run simulated the extracted layout of [run::words $extracted] and the schematics of [run::words $schematic] (its netlists are in [file join $out netlists])"
    if {[llength $schematic]} {
        append text ", so signoff names its results as taken on the schematic"
    }
    return "$text."
}

proc run::words {items} {
    if {![llength $items]} { return "no cell" }
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Writes the page with its problems section, and exits non-zero when
# anything could not be run or read.
proc run::finish {script doc text number problems} {
    record::write_text $doc "$text[record::problems $number $problems]"
    puts "$script: wrote $doc"
    foreach problem $problems {
        puts stderr "$script: $problem"
    }
    exit [expr {[llength $problems] > 0}]
}
