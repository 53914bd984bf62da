# ----------------------------------------------------------------------------
# sweep_lib.tcl : run, read and tabulate signoff sim sweeps
# ----------------------------------------------------------------------------

namespace eval sweep {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc sweep::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Closing section of a record that lists the output that could not be read
proc sweep::unread_section {number problems} {
    if {![llength $problems]} { return "" }
    set text "
## $number Unread Output

The following output could not be read, so this record is incomplete.

"
    foreach problem $problems {
        append text "- $problem\n"
    }
    return $text
}

proc sweep::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Writes a scratch configuration from its lines and returns what
# `signoff validate` says of it. A refusal is an error.
proc sweep::write_configuration {path lines} {
    sweep::write_text $path "[join $lines \n]\n"
    if {[catch {exec signoff validate $path 2>@1} message]} {
        error "signoff validate rejected $path: $message"
    }
    return [string trim $message]
}

# ----------------------------------------------------------------------------
# Figures printed by a run
# ----------------------------------------------------------------------------

# Returns a dict of the wanted figures that a run log prints as
# "name = number". A figure left out is simply absent, so the caller can
# count the run as failed. A wanted name with anything but one number after
# it, or printed twice, raises an error because the log cannot be trusted.
proc sweep::read_figures {path names} {
    variable number
    set figures [dict create]
    set index 0
    foreach line [split [read_text $path] \n] {
        incr index
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line -> name rest]} { continue }
        if {$name ni $names} { continue }
        set rest [string trim $rest]
        if {![regexp "^$number\$" $rest] || ![string is double -strict $rest]} {
            error "$path:$index: unparsed line: $line"
        }
        if {[dict exists $figures $name]} {
            error "$path:$index: $name printed twice"
        }
        dict set figures $name $rest
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# Mean, sample sigma (n - 1), least and greatest of a list of numbers.
# Sigma of a single value is left empty.
proc sweep::statistics {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no values"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum/$count}]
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

# Index of the worst value under a rule: greatest, least, magnitude (the
# largest absolute value) or {distance REFERENCE}. The first of equal values
# is taken.
proc sweep::worst {values rule} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set best -1
    set index 0
    foreach value $values {
        switch -- [lindex $rule 0] {
            greatest  { set badness $value }
            least     { set badness [expr {-$value}] }
            magnitude { set badness [expr {abs($value)}] }
            distance  { set badness [expr {abs($value - [lindex $rule 1])}] }
            default   { error "unknown rule $rule" }
        }
        if {$best < 0 || $badness > $worst} {
            set best $index
            set worst $badness
        }
        incr index
    }
    return $best
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

# Reads the TOML that signoff configurations use: [table], [[array]],
# key = value, strings, numbers, booleans, arrays and inline tables. Returns
# a list of {section is_array dict}, the top level first as section "".
proc sweep::read_toml {path} {
    set records [list [list "" 0 [dict create]]]
    set pending ""
    set index 0
    foreach line [split [read_text $path] \n] {
        incr index
        set line [string trim [toml_strip $line]]
        if {$pending ne ""} {
            set line "$pending $line"
            set pending ""
        }
        if {$line eq ""} { continue }

        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> section]} {
            lappend records [list $section 1 [dict create]]
        } elseif {[regexp {^\[\s*([\w.]+)\s*\]$} $line -> section]} {
            lappend records [list $section 0 [dict create]]
        } elseif {[regexp {^([\w.-]+)\s*=\s*(.+)$} $line -> key text]} {
            if {[toml_open $text]} {
                set pending $line
                continue
            }
            set position 0
            if {[catch {toml_value $text position} value] || [string trim [string range $text $position end]] ne ""} {
                error "$path:$index: unparsed line: $line"
            }
            set record [lindex $records end]
            set table [lindex $record 2]
            dict set table $key $value
            lset records end 2 $table
        } else {
            error "$path:$index: unparsed line: $line"
        }
    }
    if {$pending ne ""} {
        error "$path: unclosed value at the end: $pending"
    }
    return $records
}

proc sweep::toml_strip {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set character [string index $line $i]
        if {$character eq "\\" && $quoted} {
            incr i
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$character eq "#" && !$quoted} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

# True while brackets or braces outside strings are still open.
proc sweep::toml_open {text} {
    set depth 0
    set quoted 0
    for {set i 0} {$i < [string length $text]} {incr i} {
        set character [string index $text $i]
        if {$quoted} {
            if {$character eq "\\"} { incr i } elseif {$character eq "\""} { set quoted 0 }
            continue
        }
        switch -- $character {
            "\"" { set quoted 1 }
            "["  - "\{" { incr depth }
            "]"  - "\}" { incr depth -1 }
        }
    }
    return [expr {$depth > 0}]
}

proc sweep::toml_value {text positionName} {
    variable number
    upvar 1 $positionName position
    toml_space $text position
    set rest [string range $text $position end]

    if {[regexp {^"((?:[^"\\]|\\.)*)"} $rest match body]} {
        incr position [string length $match]
        return [subst -nocommands -novariables $body]
    }
    if {[regexp {^(true|false)\y} $rest match]} {
        incr position [string length $match]
        return [expr {$match eq "true"}]
    }
    if {[regexp "^$number" [string map {_ {}} $rest] match] && [regexp {^[-+0-9._eE]+} $rest raw]} {
        incr position [string length $raw]
        set value [string map {_ {}} $raw]
        if {![string is double -strict $value]} {
            error "bad number $raw"
        }
        return $value
    }
    if {[string index $rest 0] eq "\["} {
        incr position
        set items {}
        while 1 {
            toml_space $text position
            if {[string index $text $position] eq "\]"} { incr position; return $items }
            lappend items [toml_value $text position]
            toml_space $text position
            set character [string index $text $position]
            incr position
            if {$character eq "\]"} { return $items }
            if {$character ne ","} { error "expected , or \] in an array" }
        }
    }
    if {[string index $rest 0] eq "\{"} {
        incr position
        set table [dict create]
        while 1 {
            toml_space $text position
            if {[string index $text $position] eq "\}"} { incr position; return $table }
            if {![regexp -start $position {\A([\w.-]+)\s*=} $text match key]} {
                error "expected a key in an inline table"
            }
            incr position [string length $match]
            dict set table $key [toml_value $text position]
            toml_space $text position
            set character [string index $text $position]
            incr position
            if {$character eq "\}"} { return $table }
            if {$character ne ","} { error "expected , or \} in an inline table" }
        }
    }
    error "unknown value"
}

proc sweep::toml_space {text positionName} {
    upvar 1 $positionName position
    while {[string is space -strict [string index $text $position]]} {
        incr position
    }
}

# Corners, benches and rows of a configuration and every file that it
# includes, in the order that signoff adds them up.
proc sweep::configuration {path {depth 0}} {
    if {$depth > 8} {
        error "$path: includes nest too deep"
    }
    set result [dict create corner {} bench {} spec {} files [list $path]]
    set records [read_toml $path]
    set top [lindex $records 0 2]
    if {[dict exists $top include]} {
        foreach included [dict get $top include] {
            set inner [configuration $included [expr {$depth + 1}]]
            foreach key {corner bench spec files} {
                dict lappend result $key {*}[dict get $inner $key]
            }
        }
    }
    foreach record [lrange $records 1 end] {
        lassign $record section is_array table
        if {$is_array && $section in {corner bench spec}} {
            dict lappend result $section $table
        }
    }
    return $result
}

# Rows judged by one figure (BENCH.NAME).
proc sweep::rows_of {configuration figure} {
    set rows {}
    foreach spec [dict get $configuration spec] {
        if {[dict exists $spec figure] && [dict get $spec figure] eq $figure} {
            lappend rows $spec
        }
    }
    return $rows
}

proc sweep::limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set parts {}
    if {[dict exists $spec min]} { lappend parts "at least [dict get $spec min]$unit" }
    if {[dict exists $spec max]} { lappend parts "at most [dict get $spec max]$unit" }
    if {[llength $parts] == 0} {
        return "none, reported"
    }
    set text [join $parts " and "]
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        append text " (stretch)"
    }
    return $text
}

# True when a value lies outside a row's min or max.
proc sweep::outside {spec value} {
    if {[dict exists $spec min] && $value < [dict get $spec min]} { return 1 }
    if {[dict exists $spec max] && $value > [dict get $spec max]} { return 1 }
    return 0
}

# ----------------------------------------------------------------------------
# signoff output
# ----------------------------------------------------------------------------

# Runs signoff with its output in a file and returns {status seconds}.
# signoff exits 1 when a row misses, so the status is recorded, not raised.
proc sweep::run_signoff {arguments output} {
    file mkdir [file dirname $output]
    set start [clock milliseconds]
    set status 0
    if {[catch {exec signoff {*}$arguments >& $output} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            error "signoff did not run: $message"
        }
    }
    return [list $status [expr {([clock milliseconds] - $start)/1000.0}]]
}

# Runs signoff once for each {arguments output} of runs, at most jobs at
# once, and returns {status seconds} of each in the order given.
proc sweep::run_signoff_jobs {runs jobs {program signoff}} {
    variable finished {}
    set results [lrepeat [llength $runs] {}]
    set next 0
    set active 0
    while {$next < [llength $runs] || $active > 0} {
        while {$active < $jobs && $next < [llength $runs]} {
            lassign [lindex $runs $next] arguments output
            file mkdir [file dirname $output]
            set log [open $output w]
            if {[catch {open |[list $program {*}$arguments 2>@1] r} pipe]} {
                close $log
                error "signoff did not run: $pipe"
            }
            fconfigure $pipe -blocking 0 -translation binary
            fconfigure $log -translation binary
            fileevent $pipe readable [list sweep::job_output $pipe $log $next [clock milliseconds]]
            incr next
            incr active
        }
        vwait sweep::finished
        foreach done $finished {
            lassign $done index status seconds
            lset results $index [list $status $seconds]
            incr active -1
        }
        set finished {}
    }
    return $results
}

proc sweep::job_output {pipe log index start} {
    variable finished
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        if {$status == -1} {
            puts $log "sweep: $message"
        }
    }
    close $log
    lappend finished [list $index $status [expr {([clock milliseconds] - $start)/1000.0}]]
}

# Reads what signoff sim printed: its row lines, the figure summary of each
# run (with the settings of --at after the corner), failure messages, notes
# and the netlists line. Lines of no known form
# are returned under unread.
proc sweep::read_output {path} {
    set result [dict create rows {} summaries {} failures {} notes {} netlists "" unread {}]
    foreach line [split [read_text $path] \n] {
        set line [string trimright $line]
        if {[string trim $line] eq ""} { continue }

        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> name status detail]} {
            set row [dict create status $status detail $detail line $line]
            if {[regexp "^($sweep::number)" $detail -> value]} {
                dict set row value $value
            }
            if {[regexp {\) at ([^;]+)} $detail -> where]} {
                dict set row where [string trim $where]
            }
            if {[regexp "(\\d+) values from ($sweep::number) to ($sweep::number)" $detail -> count least greatest]} {
                dict set row count $count
                dict set row least $least
                dict set row greatest $greatest
            }
            dict set result rows $name $row
        } elseif {[regexp {^Not a sign-off\. (.+); runs in (\S+)$} $line -> netlists]} {
            dict set result netlists $netlists
        } elseif {[regexp {^note: } $line]} {
            dict lappend result notes $line
        } elseif {[regexp {^(\S+) (\S+?)((?: \w+=\S+?)*)( mismatch)?: (.*)$} $line -> bench corner at mismatch content]} {
            if {[regexp {^\w+=} $content]} {
                dict lappend result summaries $line
            } else {
                dict lappend result failures $line
            }
        } else {
            dict lappend result unread $line
        }
    }
    return $result
}

# Number of failed runs that signoff counted in its failure lines.
proc sweep::failed_runs {output} {
    set total 0
    foreach line [dict get $output failures] {
        if {[regexp {: (\d+) of (\d+) runs failed} $line -> count]} {
            incr total $count
        } else {
            incr total
        }
    }
    return $total
}

# Rows of spec/values.csv as dicts of row, where, value, unit and netlist.
proc sweep::read_values {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path:1: unparsed header: [lindex $lines 0]"
    }
    set rows {}
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path:$index: unparsed line: $line"
        }
        lappend rows [dict create row [lindex $fields 0] where [lindex $fields 1] \
            value [lindex $fields 2] unit [lindex $fields 3] netlist [lindex $fields 4]]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

# Reads every sample of one bench at one corner from a run folder
# (OUT/spec/BENCH). Samples 1 to count are expected, each in a folder
# CORNER_sample_SEED. Returns a list of dicts: seed, log, figures, and
# cause when the run printed no log or not every figure. A sample with an
# unparsed line also gets unparsed = 1. A stray folder or a deck whose seed
# differs from its folder raises an error.
proc sweep::read_samples {folder corner count names} {
    set expected {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend expected $seed
    }
    foreach path [glob -nocomplain -directory $folder -type d ${corner}_sample_*] {
        if {![regexp {_sample_(\d+)$} $path -> seed] || $seed ni $expected} {
            error "unexpected run folder $path"
        }
    }

    set samples {}
    foreach seed $expected {
        set run [file join $folder ${corner}_sample_$seed]
        set sample [dict create seed $seed log "" figures [dict create]]
        foreach candidate {command.log run.log} {
            if {[file isfile [file join $run $candidate]]} {
                dict set sample log [file join $run $candidate]
                break
            }
        }
        if {![file isdirectory $run]} {
            dict set sample cause "no run folder"
        } elseif {[dict get $sample log] eq ""} {
            dict set sample cause "no run log"
        } else {
            check_seed $run $seed
            if {[catch {read_figures [dict get $sample log] $names} figures]} {
                dict set sample cause $figures
                dict set sample unparsed 1
                lappend samples $sample
                continue
            }
            dict set sample figures $figures
            set missing {}
            foreach name $names {
                if {![dict exists $sample figures $name]} { lappend missing $name }
            }
            if {[llength $missing]} {
                dict set sample cause "no [join $missing {, }] in the log"
            }
        }
        lappend samples $sample
    }
    return $samples
}

proc sweep::check_seed {run seed} {
    foreach deck {run.sp header.spice} {
        set path [file join $run $deck]
        if {[file isfile $path]} {
            if {![regexp -line {^\.option seed=(\d+)} [read_text $path] -> found]} {
                error "$path sets no seed"
            }
            if {$found != $seed} {
                error "$path has seed $found in the folder of sample $seed"
            }
            return
        }
    }
}

# ----------------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------------

# Formats a number to four significant digits, or returns it unchanged.
proc sweep::number_text {value {digits 4}} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format "%.${digits}g" $value]
}

# Markdown table with every column padded to its widest cell.
proc sweep::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set lines {}
    foreach row [linsert $rows 0 $header] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines "| [join $cells { | }] |"
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat - $width]
    }
    return [join [linsert $lines 1 "| [join $rule { | }] |"] \n]
}
