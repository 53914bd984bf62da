# ----------------------------------------------------------------------------
# curve_lib.tcl : read wrdata curves and pick figures from them
# ----------------------------------------------------------------------------
# Needs sweep_lib.tcl.

namespace eval curve {}

# Reads a file that ngspice wrote with wrdata under wr_singlescale and
# wr_vecnames. The header must name exactly the wanted columns in order, the
# scale first, every row must hold one number for each and the scale must
# rise. Returns a dict of column name to list of values.
proc curve::read_wrdata {path names {rows ""}} {
    set lines [split [string trim [sweep::read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "$path:1: columns \"$header\", expected \"$names\""
    }

    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set index 1
    set previous ""
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$index: unparsed line: $line"
        }
        foreach name $names field $fields {
            if {![regexp "^${sweep::number}\$" $field] || ![string is double -strict $field]} {
                error "$path:$index: unparsed line: $line"
            }
            dict lappend table $name $field
        }
        set scale [lindex $fields 0]
        if {$previous ne "" && $scale <= $previous} {
            error "$path:$index: [lindex $names 0] does not rise: $line"
        }
        set previous $scale
    }

    set count [expr {[llength $lines] - 1}]
    if {$count < 2} {
        error "$path: $count rows, a curve needs two or more"
    }
    if {$rows ne "" && $count != $rows} {
        error "$path: $count rows, expected $rows"
    }
    return $table
}

# Value of a column at the one row whose scale lies within tolerance of x.
proc curve::value_at {table x column {tolerance 1}} {
    set scale [lindex [dict keys $table] 0]
    set found {}
    foreach point [dict get $table $scale] value [dict get $table $column] {
        if {abs($point - $x) <= $tolerance} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$column has [llength $found] points at $scale $x, expected one"
    }
    return [lindex $found 0]
}

# Worst value of a column where the scale lies from low to high, both ends
# on the grid, under a rule of sweep::worst. Returns {value scale}.
proc curve::worst_between {table low high column rule {tolerance 1}} {
    set scale [lindex [dict keys $table] 0]
    foreach edge [list $low $high] {
        value_at $table $edge $column $tolerance
    }
    set values {}
    set points {}
    foreach point [dict get $table $scale] value [dict get $table $column] {
        if {$point >= $low - $tolerance && $point <= $high + $tolerance} {
            lappend values $value
            lappend points $point
        }
    }
    set index [sweep::worst $values $rule]
    return [list [lindex $values $index] [lindex $points $index]]
}

# Scale of the row whose column value lies nearest the target, the first of
# equal distances.
proc curve::nearest {table column target} {
    set scale [lindex [dict keys $table] 0]
    set distances {}
    foreach value [dict get $table $column] {
        lappend distances [expr {abs($value - $target)}]
    }
    return [lindex [dict get $table $scale] [sweep::worst $distances least]]
}
