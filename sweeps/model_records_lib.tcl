# ----------------------------------------------------------------------------
# model_records_lib.tcl : cards, tables and spectra of the model records
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] record_lib.tcl]
source [file join [file dirname [info script]] curve_lib.tcl]
source [file join [file dirname [info script]] .. model model_lib.tcl]

namespace eval records {
    variable card_keys {r_in l_in c_in gm gm3 gamma g_tank c_tank r_tank l_tank c_out i_core i_bias}
}

# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------

# Reads the card that the model bench writes: ".param model_c_pad = X" and
# one ".model lna_model lna_model" with "+ key=value" lines. Returns a dict of
# c_pad and every key of card_keys. A missing, repeated or unknown key, or
# a value that is not a number, raises an error.
proc records::read_card {path} {
    variable card_keys
    set card [dict create]
    set models 0
    set in_model 0
    set index 0
    foreach line [split [record::read_text $path] \n] {
        incr index
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }

        if {[regexp -nocase {^\.param\s+model_c_pad\s*=\s*(\S+)$} $line -> value]} {
            set key c_pad
            set in_model 0
        } elseif {[regexp -nocase {^\.model\s+lna_model\s+lna_model$} $line]} {
            incr models
            set in_model 1
            continue
        } elseif {$in_model && [regexp {^\+\s*(\w+)\s*=\s*(\S+)$} $line -> key value]} {
            if {$key ni $card_keys} {
                error "$path:$index: unknown parameter $key"
            }
        } else {
            error "$path:$index: unparsed line: $line"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path:$index: $key is not a number: $value"
        }
        if {[dict exists $card $key]} {
            error "$path:$index: $key given twice"
        }
        dict set card $key $value
    }
    if {$models != 1} {
        error "$path: expected one .model lna_model line, found $models"
    }
    foreach key [linsert $card_keys 0 c_pad] {
        if {![dict exists $card $key]} {
            error "$path: no $key"
        }
    }
    return $card
}

# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

# Lines "KIND value value ..." of a log, each with count numbers.
proc records::point_lines {text kind count} {
    set rows {}
    foreach line [split $text \n] {
        if {![regexp "^${kind}\\s+(.*)$" [string trim $line] -> rest]} { continue }
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] != $count} {
            error "garbled $kind line: $line"
        }
        foreach value $fields {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "garbled $kind line: $line"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# Sample step of a time scale, which must be uniform to 1e-6 of a step.
proc records::uniform_step {times} {
    set count [llength $times]
    if {$count < 3} {
        error "fewer than three samples"
    }
    set step [expr {([lindex $times end] - [lindex $times 0])/($count - 1)}]
    if {$step <= 0} {
        error "the time scale does not rise"
    }
    set start [lindex $times 0]
    set index 0
    foreach time $times {
        if {abs($time - $start - $index*$step) > 1e-6*$step} {
            error "sample $index lies off the uniform grid of [format %.4g $step] s"
        }
        incr index
    }
    return $step
}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

# Takes count samples from the one at time start, on a uniform time scale.
proc records::window {times values start count} {
    set step [uniform_step $times]
    set first [expr {round(($start - [lindex $times 0])/$step)}]
    if {$first < 0 || $first >= [llength $times]
            || abs([lindex $times $first] - $start) > 1e-3*$step} {
        error "no sample at [format %.6g $start] s"
    }
    if {[llength $values] != [llength $times]} {
        error "[llength $values] values against [llength $times] times"
    }
    if {$first + $count > [llength $values]} {
        error "the window of $count samples runs past the last sample"
    }
    return [lrange $values $first [expr {$first + $count - 1}]]
}

# Peak amplitude of one frequency in uniform samples, by a single-bin DFT
# over the whole list. The window must hold whole cycles of the frequency,
# so that no other tone of the grid leaks into it. The rotation is updated
# by multiplication, whose rounding error grows only with the sample count.
proc records::tone {values step frequency} {
    set count [llength $values]
    if {$count < 8} {
        error "fewer than eight samples"
    }
    set cycles [expr {$frequency*$count*$step}]
    if {abs($cycles - round($cycles)) > 1e-6} {
        error "a window of $count samples holds [format %.6g $cycles] cycles of [format %.6g $frequency] Hz"
    }
    set angle [expr {2*$model::pi*$frequency*$step}]
    set rotate_cos [expr {cos($angle)}]
    set rotate_sin [expr {sin($angle)}]
    set c 1.0
    set s 0.0
    set real 0.0
    set imaginary 0.0
    foreach x $values {
        set real [expr {$real + $x*$c}]
        set imaginary [expr {$imaginary - $x*$s}]
        set next [expr {$c*$rotate_cos - $s*$rotate_sin}]
        set s [expr {$s*$rotate_cos + $c*$rotate_sin}]
        set c $next
    }
    return [expr {2*hypot($real, $imaginary)/$count}]
}

# Bins of the window from low to high, as a list of {frequency amplitude}.
proc records::spectrum {values step low high} {
    set resolution [expr {1.0/([llength $values]*$step)}]
    set first [expr {int(ceil($low/$resolution - 1e-9))}]
    set last [expr {int(floor($high/$resolution + 1e-9))}]
    if {$last < $first} {
        error "no bin between $low and $high Hz"
    }
    set bins {}
    for {set bin $first} {$bin <= $last} {incr bin} {
        set frequency [expr {$bin*$resolution}]
        lappend bins [list $frequency [tone $values $step $frequency]]
    }
    return $bins
}

# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

# IIP3 on each side of a two-tone run, from the tone next to each product:
# lower from f1 and 2 f1 - f2, upper from f2 and 2 f2 - f1. The figure is
# the lower of the two, and side names it.
proc records::intercept {input_dbm low high im3_low im3_high load} {
    set lower [model::iip3_dbm $input_dbm $low $im3_low $load]
    set upper [model::iip3_dbm $input_dbm $high $im3_high $load]
    set side [expr {$upper < $lower ? "upper" : "lower"}]
    return [dict create lower $lower upper $upper iip3 [expr {min($lower, $upper)}] side $side]
}

# Least-squares slope of y against x.
proc records::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || [llength $ys] != $count} {
        error "a slope needs two or more points in pairs"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs]/double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys]/double($count)}]
    set sum_xy 0.0
    set sum_xx 0.0
    foreach x $xs y $ys {
        set sum_xy [expr {$sum_xy + ($x - $mean_x)*($y - $mean_y)}]
        set sum_xx [expr {$sum_xx + ($x - $mean_x)**2}]
    }
    if {$sum_xx == 0} {
        error "a slope needs two different x values"
    }
    return [expr {$sum_xy/$sum_xx}]
}

# Greatest value of a column from low to high, and where: {value x}.
proc records::band_worst {table column low high} {
    set worst ""
    foreach point [dict get $table frequency] value [dict get $table $column] {
        if {$point > $low - 1 && $point < $high + 1 && ($worst eq "" || $value > $worst)} {
            set worst $value
            set where $point
        }
    }
    if {$worst eq ""} {
        error "no point from $low to $high"
    }
    return [list $worst $where]
}
