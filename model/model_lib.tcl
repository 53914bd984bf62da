# ----------------------------------------------------------------------------
# model_lib.tcl : model parameters from transistor runs
# ----------------------------------------------------------------------------

namespace eval model {}

set model::pi 3.141592653589793
set model::boltzmann 1.380649e-23

# ----------------------------------------------------------------------------
# Complex numbers as {real imaginary}
# ----------------------------------------------------------------------------

proc model::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc model::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc model::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc model::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    if {$norm == 0} {
        error "division by a zero complex number"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$norm}] [expr {($ai*$br - $ar*$bi)/$norm}]]
}

proc model::magnitude {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

proc model::parallel {a b} {
    return [model::div [model::mul $a $b] [model::add $a $b]]
}

# ----------------------------------------------------------------------------
# Reading an ngspice log
# ----------------------------------------------------------------------------
# Each wanted line is "name = number", and the last one counts. A name
# missing or not a number is an error, so a failed measure never passes.

proc model::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "no value of $name"
    }
    set value [lindex $found end]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# A complex quantity printed as name_re and name_im.
proc model::phasor {text name} {
    return [list [model::figure $text ${name}_re] [model::figure $text ${name}_im]]
}

# Rows "KIND index value ..." of the three frequency points, each with
# count numbers.
proc model::points {text kind count} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp "^$kind\\s+(\\S+)\\s+(.*)$" $line -> index values]} {
            lappend rows $values
        }
    }
    if {[llength $rows] != 3} {
        error "expected three $kind points, found [llength $rows]"
    }
    foreach row $rows {
        if {[llength $row] != $count} {
            error "garbled $kind point: $row"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "garbled $kind point: $row"
            }
        }
    }
    return $rows
}

# Rows "step index input output" of the power steps, as two lists.
proc model::steps {text count} {
    set inputs  {}
    set outputs {}
    foreach line [split $text \n] {
        if {[regexp {^step\s} $line]} {
            if {![regexp {^step\s+\S+\s+(\S+)\s+(\S+)\s*$} $line -> current voltage]
                    || ![string is double -strict $current]
                    || ![string is double -strict $voltage]} {
                error "garbled power step: $line"
            }
            lappend inputs $current
            lappend outputs $voltage
        }
    }
    if {[llength $inputs] != $count} {
        error "expected $count power steps, found [llength $inputs]"
    }
    return [list $inputs $outputs]
}

# ----------------------------------------------------------------------------
# Pin current
# ----------------------------------------------------------------------------
# The RF_IN pad belongs to the bench, so the current of its capacitance is
# taken off the current that reaches the pin.

proc model::pin_current {current pad_voltage c_pad frequency} {
    set w [expr {2*$model::pi*$frequency}]
    set pad_current [model::mul [list 0 [expr {$w*$c_pad}]] $pad_voltage]
    return [model::sub $current $pad_current]
}

# ----------------------------------------------------------------------------
# Input network
# ----------------------------------------------------------------------------
# Zin = r + j(w l - 1/(w c)) with l the degeneration that the input device
# sees (source coil and VSS_RF pin, from their own voltage and current).
# r then holds gm Ls/Cgs and the losses, and c follows from the reactance
# at f0. The pin's reactance rises more slowly across the band than any
# series L and C can (Cin and the gate's own capacitance to the substrate
# sit in front of Cgs), so the fit is exact at f0 only.

proc model::input_network {frequency impedance degeneration} {
    set w [expr {2*$model::pi*$frequency}]
    set l [expr {[lindex $degeneration 1]/$w}]
    if {$l <= 0} {
        error "the source degeneration is not inductive at f0: [lindex $degeneration 1] ohm"
    }
    lassign $impedance r x
    if {$r <= 0} {
        error "input resistance $r ohm is not positive"
    }
    set capacitive [expr {$w*$l - $x}]
    if {$capacitive <= 0} {
        error "input reactance $x ohm leaves no series capacitance beside [format %.3g $l] H"
    }
    return [dict create r_in $r l_in $l c_in [expr {1/($w*$capacitive)}]]
}

# ----------------------------------------------------------------------------
# Output tank and DC block
# ----------------------------------------------------------------------------
# The drain node is a parallel G and C beside the branch of the load coil,
# an L with a series r. That branch reaches ground through VDD_CORE, whose
# damped decoupling and bond add to the coil's own loss, so r holds them
# all; no parallel L and C can follow a branch whose resistance is that
# large beside its reactance. The branch is read from its own voltage and
# current at f0, and G and C are what the drain holds beside it there.
# G is the output conductance of the cascode with the snubber, and with a
# drain far from resonance the devices' feedback can make it negative; the
# drain as a whole must still take power. c_out is what lies between the
# drain and RF_OUT.

proc model::output_network {frequency tank_impedance coil_impedance output_impedance} {
    set w [expr {2*$model::pi*$frequency}]
    lassign $coil_impedance r x
    if {$r <= 0} {
        error "load coil branch resistance $r ohm is not positive"
    }
    if {$x <= 0} {
        error "the load coil branch is not inductive at f0: $x ohm"
    }
    set beside [model::sub [model::div {1 0} $tank_impedance] [model::div {1 0} $coil_impedance]]
    lassign $beside g b
    set total [lindex [model::div {1 0} $tank_impedance] 0]
    if {$total <= 0} {
        error "the drain gives power at f0: its conductance is $total S"
    }
    if {$b <= 0} {
        error "the drain beside the coil branch is not capacitive at f0: $b S"
    }
    set block [model::sub $output_impedance $tank_impedance]
    if {[lindex $block 1] >= 0} {
        error "drain to RF_OUT is not capacitive at f0: [lindex $block 1] ohm"
    }
    set c_out [expr {-1/($w*[lindex $block 1])}]
    return [dict create g_tank $g c_tank [expr {$b/$w}] r_tank $r l_tank [expr {$x/$w}] \
        c_out $c_out]
}

# The model's own impedance of its tank at angular frequency w.
proc model::tank_impedance {parameters w} {
    set coil [list [dict get $parameters r_tank] [expr {$w*[dict get $parameters l_tank]}]]
    set node [list [dict get $parameters g_tank] [expr {$w*[dict get $parameters c_tank]}]]
    return [model::div {1 0} [model::add $node [model::div {1 0} $coil]]]
}

# ----------------------------------------------------------------------------
# Transconductance
# ----------------------------------------------------------------------------
# transfer is v(RF_OUT)/i(RF_IN) at f0 into the load. The model's control
# voltage is i/(j w c_in), and its drain current reaches RF_OUT through the
# tank and c_out, so gm is what makes the two agree in magnitude.

proc model::transconductance {parameters frequency transfer load} {
    set w [expr {2*$model::pi*$frequency}]
    set tank [model::tank_impedance $parameters $w]
    set block [list 0 [expr {-1/($w*[dict get $parameters c_out])}]]
    set branch [model::add $block [list $load 0]]
    set divided [model::div [model::mul $tank [list $load 0]] [model::add $tank $branch]]
    set gain_per_volt [model::magnitude $divided]
    set control_per_amp [expr {1/($w*[dict get $parameters c_in])}]
    return [expr {[model::magnitude $transfer]/($gain_per_volt*$control_per_amp)}]
}

# ----------------------------------------------------------------------------
# Third-order term
# ----------------------------------------------------------------------------
# A cubic i = gm v + gm3 v^3 driven by v cos(wt) has the fundamental
# (gm + 0.75 gm3 v^2) v. Each step's transimpedance is therefore
# t0 (1 + 0.75 (gm3/gm) v^2), a straight line in 0.75 v^2 whose intercept
# and slope give gm3/gm. The line is fitted over the steps down to 1 dB
# below the first.

proc model::cubic_term {gm c_in frequency input_amplitudes output_amplitudes} {
    if {[llength $input_amplitudes] != [llength $output_amplitudes]
            || [llength $input_amplitudes] < 3} {
        error "at least three steps of input and output amplitude are needed"
    }
    set w [expr {2*$model::pi*$frequency}]
    set xs {}
    set ys {}
    foreach current $input_amplitudes voltage $output_amplitudes {
        if {$current <= 0 || $voltage <= 0} {
            error "a step has no tone"
        }
        set transimpedance [expr {$voltage/$current}]
        if {[llength $ys] > 0 && $transimpedance < [lindex $ys 0]*pow(10, -1/20.0)} {
            break
        }
        set control [expr {$current/($w*$c_in)}]
        lappend xs [expr {0.75*$control*$control}]
        lappend ys $transimpedance
    }
    set count [llength $xs]
    if {$count < 3} {
        error "fewer than three steps lie above 1 dB of compression"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs]/$count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys]/$count}]
    set sum_xy 0.0
    set sum_xx 0.0
    foreach x $xs y $ys {
        set sum_xy [expr {$sum_xy + ($x - $mean_x)*($y - $mean_y)}]
        set sum_xx [expr {$sum_xx + ($x - $mean_x)*($x - $mean_x)}]
    }
    set slope [expr {$sum_xy/$sum_xx}]
    set intercept [expr {$mean_y - $slope*$mean_x}]
    return [expr {$gm*$slope/$intercept}]
}

# ----------------------------------------------------------------------------
# Channel noise
# ----------------------------------------------------------------------------
# Noise powers add, so the noise factor is linear in gamma. Two model runs
# (gamma 0 and 1) give the line, and gamma is where it meets the
# transistors' noise factor.

proc model::noise_gamma {nf_db_without nf_db_unit nf_db_target} {
    set f0 [expr {pow(10, $nf_db_without/10.0)}]
    set f1 [expr {pow(10, $nf_db_unit/10.0)}]
    set target [expr {pow(10, $nf_db_target/10.0)}]
    if {$f1 <= $f0} {
        error "the channel noise source adds no noise"
    }
    set gamma [expr {($target - $f0)/($f1 - $f0)}]
    if {$gamma < 0} {
        error "the model without channel noise is already noisier than the transistors"
    }
    return $gamma
}

# ----------------------------------------------------------------------------
# Intercept from two tones
# ----------------------------------------------------------------------------
# Powers in dBm at the output, input power per tone in dBm.

proc model::amplitude_dbm {amplitude load} {
    if {$amplitude <= 0} {
        error "tone amplitude $amplitude is not positive"
    }
    return [expr {10*log10($amplitude*$amplitude/(2.0*$load)/1e-3)}]
}

proc model::iip3_dbm {input_dbm fundamental intermodulation load} {
    set p1 [model::amplitude_dbm $fundamental $load]
    set p3 [model::amplitude_dbm $intermodulation $load]
    if {$p3 >= $p1} {
        error "the intermodulation tone is not below the fundamental"
    }
    return [expr {$input_dbm + ($p1 - $p3)/2.0}]
}
