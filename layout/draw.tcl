# ----------------------------------------------------------------------------
# draw.tcl : plain drawing procs for the block layout scripts
# ----------------------------------------------------------------------------
# Coordinates are in um on the 5 nm grid. Each block script places the kit's
# generated devices with draw::device and wires them with the rest.

namespace eval draw {
    variable cells [dict create]

    # contact, lower pad and upper pad sizes for each via step
    variable steps {
        li {mcon 0.17 0.17 0.29}
        m1 {via1 0.26 0.32 0.32}
        m2 {via2 0.28 0.37 0.37}
        m3 {via3 0.32 0.38 0.38}
    }
    variable levels {li m1 m2 m3 m4}
    variable layer_names {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4}
}

proc draw::um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]um
}

proc draw::box {x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    magic::box [um $left] [um $bottom] [um $right] [um $top]
}

proc draw::layer {name} {
    variable layer_names
    if {[dict exists $layer_names $name]} { return [dict get $layer_names $name] }
    return $name
}

# ----------------------------------------------------------------------------
# Paint
# ----------------------------------------------------------------------------

proc draw::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint [layer $layer]
}

# Manhattan path through the given points, each segment carried half a width
# past its ends so that corners are filled
proc draw::wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            error "draw::wire: segment $x1,$y1 to $x2,$y2 is not Manhattan"
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc draw::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from one level to another (li, m1, m2, m3, m4) centred on x y
proc draw::via {x y from to} {
    variable steps
    variable levels
    set first [lsearch $levels $from]
    set last  [lsearch $levels $to]
    if {$first < 0 || $last < 0 || $first >= $last} {
        error "draw::via: no stack from $from to $to"
    }
    for {set index $first} {$index < $last} {incr index} {
        set lower [lindex $levels $index]
        set upper [lindex $levels [expr {$index + 1}]]
        lassign [dict get $steps $lower] contact size lower_pad upper_pad
        square $lower $x $y $lower_pad
        square $upper $x $y $upper_pad
        square $contact $x $y $size
    }
}

# Metals from one level to another over one rectangle, with the vias
# inset so that every metal encloses them
proc draw::stack {from to x1 y1 x2 y2} {
    set levels {m1 m2 m3 m4 m5}
    set vias   {via1 via2 via3 via4}
    set first  [lsearch $levels $from]
    set last   [lsearch $levels $to]
    for {set index $first} {$index <= $last} {incr index} {
        rect [lindex $levels $index] $x1 $y1 $x2 $y2
    }
    for {set index $first} {$index < $last} {incr index} {
        set inset [expr {[lindex $vias $index] eq "via4" ? 0.2 : 0.06}]
        rect [lindex $vias $index] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------
# A tap is a 0.17 um strip of tap diffusion, contact and li on a horizontal
# or vertical centre line, with a metal1 strip over a continuous mcon.
# Contacts stop 0.3 um short of the ends, as in the kit's own guard rings.

proc draw::tap {diffusion contact x1 y1 x2 y2} {
    if {$y1 == $y2} {
        set left  [expr {min($x1, $x2)}]
        set right [expr {max($x1, $x2)}]
        rect $diffusion [expr {$left - 0.085}] [expr {$y1 - 0.085}] [expr {$right + 0.085}] [expr {$y1 + 0.085}]
        rect li         [expr {$left - 0.085}] [expr {$y1 - 0.085}] [expr {$right + 0.085}] [expr {$y1 + 0.085}]
        rect $contact   [expr {$left + 0.3}]   [expr {$y1 - 0.085}] [expr {$right - 0.3}]   [expr {$y1 + 0.085}]
        rect mcon       [expr {$left + 0.3}]   [expr {$y1 - 0.085}] [expr {$right - 0.3}]   [expr {$y1 + 0.085}]
        rect m1         [expr {$left - 0.145}] [expr {$y1 - 0.145}] [expr {$right + 0.145}] [expr {$y1 + 0.145}]
    } else {
        set bottom [expr {min($y1, $y2)}]
        set top    [expr {max($y1, $y2)}]
        rect $diffusion [expr {$x1 - 0.085}] [expr {$bottom - 0.085}] [expr {$x1 + 0.085}] [expr {$top + 0.085}]
        rect li         [expr {$x1 - 0.085}] [expr {$bottom - 0.085}] [expr {$x1 + 0.085}] [expr {$top + 0.085}]
        rect $contact   [expr {$x1 - 0.085}] [expr {$bottom + 0.3}]   [expr {$x1 + 0.085}] [expr {$top - 0.3}]
        rect mcon       [expr {$x1 - 0.085}] [expr {$bottom + 0.3}]   [expr {$x1 + 0.085}] [expr {$top - 0.3}]
        rect m1         [expr {$x1 - 0.145}] [expr {$bottom - 0.145}] [expr {$x1 + 0.145}] [expr {$top + 0.145}]
    }
}

proc draw::ring {diffusion contact x1 y1 x2 y2} {
    tap $diffusion $contact $x1 $y1 $x2 $y1
    tap $diffusion $contact $x1 $y2 $x2 $y2
    tap $diffusion $contact $x1 $y1 $x1 $y2
    tap $diffusion $contact $x2 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Devices and ports
# ----------------------------------------------------------------------------
# The kit's generator draws each distinct device once, and every instance of
# it is placed from that cell. x y is the channel centre of a MOS device and
# the body centre of anything else.
#
# A MOS device with its gate contacted on one side only is centred by the
# generator on its outline, not on its channel, so the channel sits 0.18 um
# (pfet) or 0.155 um (nfet) away from the contact. The offset is added back.

proc draw::device {name generator x y args} {
    variable cells
    set key [list $generator {*}$args]
    if {![dict exists $cells $key]} {
        magic::box 0 0 0 0
        magic::gencell sky130::$generator $name {*}$args
        dict set cells $key [instance list celldef $name]
        select cell $name
        delete
    }

    set options [dict merge {topc 1 botc 1} $args]
    set offset  [expr {[string match *pfet* $generator] ? 0.18 : 0.155}]
    if {[dict get $options topc] && ![dict get $options botc]} {
        set y [expr {$y + $offset}]
    } elseif {![dict get $options topc] && [dict get $options botc]} {
        set y [expr {$y - $offset}]
    }

    magic::box [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $cells $key] child 0 0
    identify $name
    select clear
}

# Contact column centres of a MOS device with nf fingers of length l
proc draw::columns {x l nf} {
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend columns [expr {$x + ($index - $nf / 2.0) * $pitch}]
    }
    return $columns
}

proc draw::label {name layer x y} {
    magic::box [um $x] [um $y] [um $x] [um $y]
    magic::label $name c [layer $layer]
    port make
    select clear
}
