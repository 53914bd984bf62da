# ----------------------------------------------------------------------------
# curve_lib.tcl : wrdata curves and the corner of a run deck
# ----------------------------------------------------------------------------
# Needs record_lib.tcl.

namespace eval curve {}

# Reads a file that ngspice wrote with wrdata under wr_singlescale and
# wr_vecnames. The header must name exactly the wanted columns in order, the
# scale first, every row must hold one number for each and the scale must
# rise. Returns a dict of column name to list of values.
proc curve::read_wrdata {path names {rows ""}} {
    set lines [split [string trim [record::read_text $path]] \n]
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
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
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
    if {$count < 2 || ($rows ne "" && $count != $rows)} {
        error "$path: $count rows, expected [expr {$rows eq "" ? "two or more" : $rows}]"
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

# Scale of the row whose column lies nearest the target, the first of equal
# distances.
proc curve::nearest {table column target} {
    set scale [lindex [dict keys $table] 0]
    set best ""
    foreach point [dict get $table $scale] value [dict get $table $column] {
        set distance [expr {abs($value - $target)}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set nearest $point
        }
    }
    return $nearest
}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

# Process, passives, temperature and supplies of the deck that signoff
# wrote for one run, read from its model includes and parameters.
proc curve::corner_of {deck} {
    set text [record::read_text $deck]
    set patterns {
        process  {/corners/(\w+)\.spice}
        res      {/rescap/res_([a-z]+)__cap_}
        cap      {/rescap/res_[a-z]+__cap_([a-z]+)}
        temp     {^\.temp\s+(\S+)\s*$}
        vdd      {^\.param\s+vdd\s*=\s*(\S+)\s*$}
        vdd_core {^\.param\s+vdd_core\s*=\s*(\S+)\s*$}
    }
    set corner [dict create]
    foreach {key pattern} $patterns {
        if {![regexp -line -nocase $pattern $text -> value]} {
            error "$deck holds no $key"
        }
        dict set corner $key $value
    }
    return $corner
}

# Cells that the run's cells.spice marks as extracted by Magic.
proc curve::extracted {folder} {
    set text [record::read_text [file join $folder cells.spice]]
    set cells {}
    foreach {line cell} [regexp -all -inline -line {^\* (\w+), extracted by Magic$} $text] {
        lappend cells $cell
    }
    return $cells
}
