# ----------------------------------------------------------------------------
# record_lib.tcl : one signoff sim run of a record, and its page
# ----------------------------------------------------------------------------
# A record is a scratch configuration that includes signoff/lna.toml, one
# `signoff sim` command on it, and a page made from the spec/table.md and
# spec/values.csv that the command leaves. Every verdict on a page is the
# one that signoff gave; this file computes only spreads of its values.

namespace eval record {}

# The project's root, made the working folder.
proc record::home {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    return $root
}

# The core count of a run, from -jobs N on the command line.
proc record::jobs {default} {
    set jobs $default
    foreach {option value} $::argv {
        if {$option ne "-jobs" || ![string is integer -strict $value] || $value < 1} {
            puts stderr "[file tail $::argv0]: usage: -jobs N"
            exit 1
        }
        set jobs $value
    }
    return $jobs
}

proc record::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc record::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Writes a scratch configuration and returns what `signoff validate` says
# of it. A refusal is an error.
proc record::configuration {path text} {
    record::write_text $path $text
    if {[catch {exec signoff validate $path 2>@1} message]} {
        error "signoff validate rejected $path: $message"
    }
    return [string trim $message]
}

# Where a record keeps its files: its folder under build, the scratch
# configuration, signoff's output folder and its log.
proc record::places {name} {
    set folder build/$name
    return [list $folder $folder/$name.toml $folder/run $folder/run.log]
}

# A copy of the project without its build folder, with the netlist of the
# logic and the compiled model, for records that change a source.
proc record::copy_project {root copy} {
    file delete -force $copy
    file mkdir [file join $copy build]
    foreach item [glob -directory $root -tails *] {
        if {$item ne "build"} { file copy [file join $root $item] $copy }
    }
    foreach built {rtl model} {
        if {[file isdirectory [file join $root build $built]]} {
            file copy [file join $root build $built] [file join $copy build $built]
        }
    }
}

# Runs `signoff ARGUMENTS` from folder with its output in log, and returns
# {status seconds}. signoff exits 1 when a row misses, so the status is
# recorded for the page, not raised.
proc record::run {folder arguments log} {
    file mkdir [file dirname $log]
    set start [clock milliseconds]
    set status 0
    if {[catch {exec sh -c {cd "$0" && exec signoff "$@"} $folder {*}$arguments >& $log} \
            message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "signoff did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status [expr {([clock milliseconds] - $start)/1000.0}]]
}

# Runs `signoff ARGUMENTS` from folder and reads what it left in out,
# relative to folder. Returns command, date, status, seconds, table, values,
# netlists (a sentence) and problems, the outputs that could not be read.
# A configuration {path text} given is written and validated first, and
# nothing runs if signoff refuses it.
proc record::sim {folder arguments out log {configuration {}}} {
    set script  [file tail $::argv0]
    set command "signoff [join $arguments]"
    set date    [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set out     [file join $folder $out]
    if {[llength $configuration] && [catch {record::configuration {*}$configuration} message]} {
        return [dict create command $command date $date status "not run" seconds 0 \
            table "signoff wrote no table." values {} netlists "" problems [list $message]]
    }
    puts "$script: $command"
    lassign [record::run $folder $arguments $log] status seconds
    puts "$script: exit $status after [format %.0f $seconds] s"

    set problems {}
    if {$status ni {0 1}} {
        lappend problems "signoff exited with status $status, see $log"
    }
    foreach {name reader fallback} {
        table    record::table_of "signoff wrote no table."
        values   record::values   {}
        netlists record::netlists "The netlists of the run could not be read."
    } {
        if {[catch {$reader $out} $name]} {
            lappend problems [set $name]
            set $name $fallback
        }
    }
    return [dict create command $command date $date status $status seconds $seconds \
        table $table values $values netlists $netlists problems $problems]
}

# Writes the page with its problems section, and exits non-zero when
# anything could not be run or read.
proc record::finish {doc text number problems} {
    record::write_text $doc "$text[record::problems $number $problems]"
    puts "[file tail $::argv0]: wrote $doc"
    foreach problem $problems {
        puts stderr "[file tail $::argv0]: $problem"
    }
    exit [expr {[llength $problems] > 0}]
}

proc record::give_up {doc title message} {
    record::finish $doc "$title\n\nThe record could not be prepared, so nothing was run.\n" 1 [list $message]
}

# ----------------------------------------------------------------------------
# What signoff leaves
# ----------------------------------------------------------------------------

# A sentence naming the extracted and the schematic cells of a run, from
# the file names that signoff leaves in its netlists folder.
proc record::netlists {out} {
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
    set text "The run simulated the extracted layout of [record::words $extracted] and the schematics of [record::words $schematic] (its netlists are in [file join $out netlists])"
    if {[llength $schematic]} {
        append text ", so signoff names its results as taken on the schematic"
    }
    return "$text."
}

# The row table of a run, as signoff wrote it.
proc record::table_of {out} {
    return [string trim [record::read_text [file join $out spec table.md]]]
}

# Every value of spec/values.csv as a dict of row, where, value, unit and
# netlist. where is split into corner, sample (empty without mismatch) and
# settings (the --at settings, empty without them). A line of another form
# is an error.
proc record::values {out} {
    set path [file join $out spec values.csv]
    set lines [split [string trimright [record::read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path:1: unparsed header: [lindex $lines 0]"
    }
    set rows {}
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [split $line ,]
        lassign $fields row where value unit netlist
        if {[llength $fields] != 5 || ![string is double -strict $value]
                || ![regexp {^(\S+)((?: \w+=\S+)*)(?: sample (\d+))?$} $where -> corner settings sample]} {
            error "$path:$index: unparsed line: $line"
        }
        lappend rows [dict create row $row where $where corner $corner \
            settings [string trim $settings] sample $sample value $value unit $unit netlist $netlist]
    }
    return $rows
}

# The values of one row, optionally at one corner, in the file's order.
proc record::pick {values row {corner ""}} {
    set picked {}
    foreach entry $values {
        if {[dict get $entry row] eq $row && ($corner eq "" || [dict get $entry corner] eq $corner)} {
            lappend picked [dict get $entry value]
        }
    }
    return $picked
}

# The values of a row at one corner, and at one setting of a swept
# parameter where one is named, as a dict of sample (empty without
# mismatch) and value.
proc record::samples {values row corner {parameter ""} {setting ""}} {
    set found [dict create]
    foreach entry $values {
        if {[dict get $entry row] ne $row || [dict get $entry corner] ne $corner} { continue }
        if {$parameter ne "" && !([regexp "^$parameter=(\\S+)\$" [dict get $entry settings] -> given]
                && $given == $setting)} { continue }
        dict set found [dict get $entry sample] [dict get $entry value]
    }
    return $found
}

# Mean, sample sigma (n - 1), least and greatest. One value has no sigma.
proc record::statistics {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no values"
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values]/$count}]
    set sigma ""
    if {$count > 1} {
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean)**2}]
        }
        set sigma [expr {sqrt($squares/($count - 1))}]
    }
    return [dict create count $count mean $mean sigma $sigma \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
}

# ----------------------------------------------------------------------------
# Pages
# ----------------------------------------------------------------------------

# Four significant digits, or the text unchanged.
proc record::number {value {digits 4}} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format "%.${digits}g" $value]
}

proc record::words {items} {
    if {![llength $items]} { return "no cell" }
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Markdown table with every column padded to its widest cell.
proc record::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set lines {}
    foreach row [linsert $rows 0 $header] {
        set cells [lmap cell $row width $widths {format "%-*s" $width $cell}]
        lappend lines "| [join $cells { | }] |"
    }
    set rule [lmap width $widths {string repeat - $width}]
    return [join [linsert $lines 1 "| [join $rule { | }] |"] \n]
}

# Closing section of a page whose run could not be read in full.
proc record::problems {number problems} {
    if {![llength $problems]} { return "" }
    set text "\n## $number Unread Output\n\nThe following could not be run or read, so this record is incomplete.\n\n"
    foreach problem $problems {
        append text "- $problem\n"
    }
    return $text
}

# The run section shared by every page: configuration, command and status.
proc record::run_text {configuration command status seconds log} {
    return "The scratch configuration $configuration includes signoff/lna.toml. It was run as `$command`, which exited with status $status after [format %.0f $seconds] s (its output is in $log). signoff exits 1 when a row misses, and the verdict of every row is the one in the table below, as signoff wrote it."
}
