# ----------------------------------------------------------------------------
# gate_resistance.tcl : drawn gate resistance of the M1 and M2 units
# ----------------------------------------------------------------------------

namespace eval gate {}

# Nominal poly sheet (ohm/sq) and cut resistances (ohm). The first extract
# style of Magic's tech file is the nominal one, in milliohm.
proc gate::kit {tech_text} {
    set kit [dict create]
    foreach {name pattern} {
        poly_sheet {resist \(allpolynonres\)/active\s+(\d+)}
        poly_cut   {contact pc,xpc\s+(\d+)}
        mcon_cut   {contact mcon\s+(\d+)}
    } {
        if {![regexp -line "^\\s*$pattern" $tech_text -> value]} {
            error "no $name in the tech file"
        }
        dict set kit $name [expr {$value / 1000.0}]
    }
    return $kit
}

# One unit of each device, from the schematic's unit lines and the layout
# script's gate bars and vias. Every fed end contacts each finger once, and
# an end is fed where a gate_via joins its bar to a gate line.
proc gate::estimate {kit schematic layout} {
    set estimate [dict create]
    foreach device {m1 m2} {
        set lines [regexp -all -inline -line "^x${device}_\\d+\\s.*$" $schematic]
        set sizes [lsort -unique [lmap line $lines {
            if {![regexp {\sl=(\S+)} $line -> length] || ![regexp {\sw=(\S+)} $line -> width]
                    || ![regexp {\snf=(\d+)} $line -> fingers]} {
                error "unparsed unit: $line"
            }
            list [expr {double($width) / $fingers}] $length $fingers
        }]]
        if {[llength $lines] == 0 || [llength $sizes] != 1} {
            error "[string toupper $device]: [llength $lines] units of [llength $sizes] sizes"
        }
        lassign [lindex $sizes 0] finger_width length fingers

        set bars [regexp -all -inline "gate_bar \[^\\n\]*\\\$fingers_$device\\s+(-?1)" $layout]
        set vias [regexp -all -inline "gate_via \[^\\n\]*\\\$fingers_$device\\s+(-?1)" $layout]
        set bar_sides [lsort -unique [lmap {- side} $bars {set side}]]
        set fed_sides [lsort -unique [lmap {- side} $vias {set side}]]
        if {![llength $fed_sides]} {
            error "no gate_via on the $device row"
        }
        foreach side $fed_sides {
            if {$side ni $bar_sides} { error "fed end $side of the $device row has no gate bar" }
        }
        set ends [llength $fed_sides]

        # distributed finger: W/(12 L) squares from both ends, W/(3 L) from one
        set squares  [expr {$finger_width / $length}]
        set poly     [expr {[dict get $kit poly_sheet] * $squares / ($ends == 2 ? 12.0 : 3.0) / $fingers}]
        set contacts [expr {([dict get $kit poly_cut] + [dict get $kit mcon_cut]) / ($ends * $fingers)}]
        dict set estimate $device [dict create units [llength $lines] fingers $fingers \
            width $finger_width length $length ends $ends poly $poly contacts $contacts \
            unit [expr {$poly + $contacts}]]
    }
    return $estimate
}

# The schematic with each unit's resistance in series with its gate, written
# as {scale*VALUE} so that one parameter scales every resistor.
proc gate::place {schematic estimate scale} {
    set placed 0
    set lines {}
    foreach line [split $schematic \n] {
        if {[regexp {^(x(m[12])_\d+)(\s+\S+\s+)(\S+)(\s.*)$} $line -> name device head gate tail]
                && [dict exists $estimate $device]} {
            set value [format %.1f [dict get $estimate $device unit]]
            lappend lines "r${name}_gate $gate ${name}_gate {$scale*$value}"
            set line "$name$head${name}_gate$tail"
            incr placed
        }
        lappend lines $line
    }
    set units [tcl::mathop::+ {*}[lmap device [dict keys $estimate] {dict get $estimate $device units}]]
    if {$placed != $units} {
        error "$placed gate resistors placed for $units units"
    }
    return [join $lines \n]
}
