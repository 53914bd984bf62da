#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# pcno.tcl : power-constrained noise optimisation of M1
# ----------------------------------------------------------------------------
# Method of "Optimal design of a CMOS low-noise amplifier under a power
# constraint" (Xu Yue, Nanjing University of Posts and Telecommunications),
# sections 1.1 and 1.2, evaluated with kit device data from ngspice.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

set f0         2.44e9
set pi         [expr {acos(-1)}]
set w0         [expr {2 * $pi * $f0}]
set rs         50.0
set id         4.5e-3
set vds        0.38
set length     0.15
set finger     5.0
set coil_q     30.0
set c_pad      171e-15
set c_gate     63e-15
set l_bond     1e-9
set c_in       3e-12
set boltzmann  1.380649e-23
set t_device   300.15
set t_source   290.0
set window_db  0.05

# The sweep runs far past 400 um because the coil loss pulls the optimum
# of the closed form down to a Q_L near 2.
set fingers {6 8 10 12 16 20 24 30 40 50 60 70 80 90 100 110 120 140 160 200 240 300}

# The kit has no induced gate noise to speak of, so the closed form takes
# the long-channel values. c is the correlation of the gate and drain
# currents into their terminals, for which the correlated part lowers F.
set delta_per_gamma 2.0
set c_assumed       0.395

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk      [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set kit      [file join $pdk_root $pdk libs.tech combined]
set work     [file join $root build pcno]
file mkdir $work

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "pcno: $message"
    exit 1
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs one deck in build/pcno and returns the values that it printed. An
# error line, a failed measure or a missing value stops the script.
proc simulate {name deck wanted} {
    global work
    write_file [file join $work $name.sp] $deck
    set log [file join $work $name.log]
    if {[catch {exec sh -c "cd '$work' && exec ngspice -b '$name.sp'" >& $log}]} {
        fail "ngspice failed on $name (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set bad {(?i)^\s*(error|fatal)\M|error:|aborted|timestep too small|no such|failed!|undefined parameter|unable to open|not a valid}
    foreach line [split $text \n] {
        if {[regexp $bad $line]} { fail "$name: [string trim $line]" }
    }
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set values [dict create]
    foreach key $wanted {
        if {![regexp -line "^\\s*$key\\s*=\\s*($number)\\s*$" $text -> value]} {
            fail "$name: no value for $key (see $log)"
        }
        dict set values $key $value
    }
    return $values
}

proc device_line {instance drain gate source w nf} {
    global length
    set wf [expr {$w / $nf}]
    set drains [expr {($nf + 1) / 2}]
    set sources [expr {($nf + 2) / 2}]
    format "%s %s %s %s 0 sky130_fd_pr__nfet_01v8 l=%g w=%g nf=%d ad=%g as=%g pd=%g ps=%g" \
        $instance $drain $gate $source $length $w $nf \
        [expr {$drains * $wf * 0.29}] [expr {$sources * $wf * 0.29}] \
        [expr {2 * $drains * ($wf + 0.29)}] [expr {2 * $sources * ($wf + 0.29)}]
}

proc db {ratio} { expr {10 * log10($ratio)} }

# Noise factor of the matched stage at resonance after Shaeffer and Lee,
# with a series resistance rg in the source. It comes from the short-circuit
# noise currents of the device, so c may be complex.
proc noise_factor {q gamma alpha ft delta c_re c_im rg} {
    global f0 rs
    set r [expr {1.0 + $rg / $rs}]
    set k [expr {$delta * $alpha * $alpha / (5.0 * $gamma)}]
    set chi [expr {$r * $r * (1.0 - 2.0 * $c_im * sqrt($k)) \
                   - 2.0 * $c_re * $r * $q * sqrt($k) \
                   + $k * ($q * $q + $r * $r)}]
    expr {1.0 + $rg / $rs + ($gamma / $alpha) * ($f0 / $ft) / $q * $chi}
}

# Minimum of one column against Q_L from a parabola through the lowest
# point and its neighbours, or {} when the lowest point ends the sweep
proc optimum {rows device key} {
    set index 0
    foreach row $rows {
        set value [dict get $device [lindex $row 1] $key]
        if {$index == 0 || $value < $best} {
            set best $value
            set at $index
        }
        incr index
    }
    if {$at == 0 || $at == [llength $rows] - 1} { return {} }
    foreach offset {-1 0 1} name {a b c} {
        set row [lindex $rows [expr {$at + $offset}]]
        set x$name [lindex $row 0]
        set y$name [dict get $device [lindex $row 1] $key]
    }
    set numerator [expr {($xb - $xa) ** 2 * ($yb - $yc) - ($xb - $xc) ** 2 * ($yb - $ya)}]
    set denominator [expr {($xb - $xa) * ($yb - $yc) - ($xb - $xc) * ($yb - $ya)}]
    set x [expr {$xb - 0.5 * $numerator / $denominator}]
    set curvature [expr {(($yc - $yb) / ($xc - $xb) - ($yb - $ya) / ($xb - $xa)) / ($xc - $xa)}]
    set y [expr {$yb - $curvature * ($xb - $x) ** 2}]
    list $x [at_q $rows $device $x width] $y
}

# Linear interpolation of one column against Q_L
proc at_q {rows device q key} {
    set previous {}
    foreach row $rows {
        lassign $row x w
        if {$previous ne {}} {
            lassign $previous x_low w_low
            if {$q >= $x_low && $q <= $x} {
                set y_low [dict get $device $w_low $key]
                set y [dict get $device $w $key]
                return [expr {$y_low + ($y - $y_low) * ($q - $x_low) / ($x - $x_low)}]
            }
        }
        set previous $row
    }
    fail "Q_L = $q lies outside the sweep"
}

# ----------------------------------------------------------------------------
# Kit models at tt, 27 C
# ----------------------------------------------------------------------------

set models ""
foreach name {MC_MM_SWITCH MC_PR_SWITCH} { append models ".param $name=0\n" }
foreach name {corner_factor process_mc_factor mismatch_factor} { append models ".param $name=1\n" }
foreach file {
    continuous/parameters_fet_tt.spice
    continuous/parameters_res_nom.spice
    continuous/parameters_cap_nom.spice
    continuous/models_global.spice
    continuous/models_fet.spice
    continuous/models_bjt.spice
    continuous/models_diodes.spice
    continuous/models_resistors.spice
    continuous/models_capacitors.spice
    corners/tt.spice
    corners/tt/specialized_cells.spice
    rescap/res_typical__cap_typical.spice
    rescap/res_typical__cap_typical__lin.spice
} {
    set path [file join $kit $file]
    if {![file readable $path]} { fail "kit model file $path is missing" }
    append models ".include $path\n"
}
append models ".temp 27\n"
write_file [file join $work models.spice] $models
write_file [file join $work .spiceinit] \
    "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"

# ----------------------------------------------------------------------------
# Device data at each width
# ----------------------------------------------------------------------------
# Y parameters with the source grounded and the drain held at vds. Noise
# currents are read through noiseless transresistances: drain alone, gate
# alone, and two sums that give the real and imaginary cross spectrum.

set device [dict create]
set mixing 100.0
foreach nf $fingers {
    set w [expr {$nf * $finger}]
    set name device_w[format %04d [expr {round($w)}]]
    set deck "* pcno device data at W = $w um
.include models.spice
vd  d   0   $vds ac 0
vg  g   0   0.8 ac 1
vdm d   dm  0
vgm g   gm  0
[device_line xm1 dm gm 0 $w $nf]
hd  od  0   vdm 1
hg  og  0   vgm 1
hre ore od  vgm $mixing
fim 0   oim vgm 1
lim oim od  [expr {$mixing / $w0}]
.control
dc vg 0.3 1.8 0.001
meas dc vgs when i(vdm)=$id
print vgs
alter vg dc = \$&vgs
op
let id = i(vdm)
print id
let gm = @m.xm1.msky130_fd_pr__nfet_01v8\[gm\]
print gm
alter vd dc = 0
op
let gd0 = @m.xm1.msky130_fd_pr__nfet_01v8\[gds\]
print gd0
alter vd dc = $vds
ac lin 1 $f0 $f0
let y11_im = imag(i(vgm))
print y11_im
alter vg ac = 0
alter vd ac = 1
ac lin 1 $f0 $f0
let y12_im = imag(i(vgm))
print y12_im
alter vg ac = 1
alter vd ac = 0
noise v(od) vg lin 1 $f0 $f0
let s_drain = onoise_spectrum^2
print s_drain
noise v(og) vg lin 1 $f0 $f0
let s_gate = onoise_spectrum^2
print s_gate
noise v(ore) vg lin 1 $f0 $f0
let s_real = onoise_spectrum^2
print s_real
noise v(oim) vg lin 1 $f0 $f0
let s_imag = onoise_spectrum^2
print s_imag
.endc
.end
"
    set v [simulate $name $deck {vgs id gm gd0 y11_im y12_im s_drain s_gate s_real s_imag}]
    dict with v {}
    if {abs($id - $::id) > 1e-3 * $::id} { fail "$name: drain current $id A, not $::id A" }

    set cgd [expr {-$y12_im / $w0}]
    set cgs [expr {($y11_im + $y12_im) / $w0}]
    set ft [expr {$gm / $cgs / (2 * $pi)}]
    set alpha [expr {$gm / $gd0}]
    set four_kt [expr {4 * $boltzmann * $t_device}]
    set gamma [expr {$s_drain / ($four_kt * $gd0)}]
    set delta [expr {$s_gate * 5 * $gd0 / ($four_kt * $w0 * $w0 * $cgs * $cgs)}]

    # the sums give i_d i_g*, and c is taken of i_g i_d*
    set root_product [expr {sqrt($s_drain * $s_gate)}]
    set cross_re [expr {($s_real - $s_drain - $mixing ** 2 * $s_gate) / (2 * $mixing)}]
    set cross_im [expr {($s_imag - $s_drain - $mixing ** 2 * $s_gate) / (2 * $mixing)}]
    set c_re [expr {$cross_re / $root_product}]
    set c_im [expr {-$cross_im / $root_product}]

    set q [expr {1.0 / ($w0 * $rs * $cgs)}]
    set ls [expr {$rs * $cgs / $gm}]
    set lg [expr {1.0 / ($w0 * $w0 * $cgs) - $ls}]
    set rg [expr {$w0 * $lg / $coil_q}]

    dict set device $w [dict create width $w nf $nf vgs $vgs gm $gm gd0 $gd0 \
        cgs $cgs cgd $cgd ft $ft alpha $alpha gamma $gamma delta $delta \
        c_re $c_re c_im $c_im q $q ls $ls lg $lg rg $rg]
}

# ----------------------------------------------------------------------------
# Matched stage in ngspice
# ----------------------------------------------------------------------------
# The device with ideal Ls, Lg with its series loss and a 50 ohm source at
# 290 K, drain into a short. Lg is retuned so that the input resonates with
# Cgd included. Rg keeps its closed-form value, so the two curves differ
# only by what the closed form leaves out.

dict for {w data} $device {
    dict with data {}
    set name stage_w[format %04d [expr {round($w)}]]
    set deck "* pcno matched stage at W = $w um
.include models.spice
vs  src  0    dc $vgs ac 1
rs  src  a    $rs
rg  a    b    $rg
lg  b    g    $lg
[device_line xm1 dm g s $w $nf]
ls  s    0    $ls
vd  d    0    $vds
vdm d    dm   0
hd  od   0    vdm 1
vt  gt   0    dc $vgs ac 1
[device_line xm2 d gt s2 $w $nf]
ls2 s2   0    $ls
.control
alter rs dtemp = [expr {$t_source - $t_device}]
ac lin 1 $f0 $f0
let lg_tuned = imag(1/i(vt))/$w0
print lg_tuned
alter lg = \$&lg_tuned
noise v(od) vs lin 1 $f0 $f0
let factor = inoise_spectrum^2/(4*$boltzmann*$t_source*$rs)
print factor
let transconductance = onoise_spectrum/inoise_spectrum
print transconductance
.endc
.end
"
    set v [simulate $name $deck {lg_tuned factor transconductance}]
    dict set device $w lg_tuned [dict get $v lg_tuned]
    dict set device $w f_sim [dict get $v factor]
    # S21 of the stage into an ideal 50 ohm drain load
    dict set device $w s21 [expr {20 * log10(2 * [dict get $v transconductance] * $rs)}]
}

# ----------------------------------------------------------------------------
# Matched stage with the RF_IN pad
# ----------------------------------------------------------------------------
# c_pad is the RF_IN capacitance of the extracted rf_pad and c_gate the
# gate wiring of the extracted lna_core with rf_pad's gate port, both at tt.
# The pad capacitance sits between the off-chip Lg and Cin, so Lg and Cpad
# form an L-section and Ls must set a branch resistance above 50 ohm. The
# branch impedance through Cin is swept over Ls, and the smallest Ls at
# which the pad node with Rg presents 50 ohm is taken. Lg cancels what
# reactance is left. The bias resistor is noiseless so that only the pad
# moves this curve against the one above.

set ls_step   0.025e-9
set ls_points 160

proc complex_inverse {re im} {
    set magnitude [expr {$re * $re + $im * $im}]
    list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]
}

# Pad node impedance for one branch impedance, and its real part plus Rg
# less Rs
proc pad_node {re im} {
    global w0 c_pad coil_q rs
    lassign [complex_inverse $re $im] g b
    lassign [complex_inverse $g [expr {$b + $w0 * $c_pad}]] node_re node_im
    list [expr {$node_re - $node_im / $coil_q - $rs}] $node_im
}

dict for {w data} $device {
    dict with data {}
    set name branch_w[format %04d [expr {round($w)}]]
    set deck "* pcno branch impedance through Cin at W = $w um
.include models.spice
vt  p    0    dc 0 ac 1
cin p    g    $c_in
cgw g    0    $c_gate
vgb gb   0    dc $vgs
rb  gb   g    40k noisy=0
[device_line xm1 d g s $w $nf]
ls  s    0    $ls_step
vd  d    0    $vds
.control
let step = 1
while step <= $ls_points
  let value = step*$ls_step
  alter ls = \$&value
  ac lin 1 $f0 $f0
  let z_re = real(-1/i(vt))
  let z_im = imag(-1/i(vt))
  echo \"branch \$&value \$&z_re \$&z_im\"
  destroy
  let step = step + 1
end
.endc
.end
"
    simulate $name $deck {}
    set handle [open [file join $work $name.log]]
    set text [read $handle]
    close $handle
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set sweep [regexp -all -inline -line "^branch ($number) ($number) ($number)$" $text]
    if {[llength $sweep] != 4 * $ls_points} { fail "$name: the Ls sweep is incomplete" }

    # First crossing of the match condition from the low side. Where the
    # pad leaves no exact match, the Ls of the smallest reflection is taken
    # and its S11 is reported.
    set previous {}
    set ls_pad {}
    set best {}
    foreach {line value z_re z_im} $sweep {
        lassign [pad_node $z_re $z_im] mismatch node_im
        set total [expr {$mismatch + $rs}]
        set reflection [expr {abs(($total - $rs) / ($total + $rs))}]
        if {$best eq {} || $reflection < [lindex $best 0]} {
            set best [list $reflection $value [expr {-$node_im / $w0}]]
        }
        if {$previous ne {}} {
            lassign $previous value_low mismatch_low node_im_low
            if {$mismatch_low < 0 && $mismatch >= 0} {
                set share [expr {-$mismatch_low / ($mismatch - $mismatch_low)}]
                set ls_pad [expr {$value_low + ($value - $value_low) * $share}]
                set lg_pad [expr {-($node_im_low + ($node_im - $node_im_low) * $share) / $w0}]
                set predicted_db -40.0
                break
            }
        }
        set previous [list $value $mismatch $node_im]
    }
    if {$ls_pad eq {}} {
        lassign $best reflection ls_pad lg_pad
        set predicted_db [expr {20 * log10($reflection)}]
    }
    if {$lg_pad <= 0} {
        dict set device $w pad_match 0
        continue
    }
    set rg_pad [expr {$w0 * $lg_pad / $coil_q}]

    set name pad_w[format %04d [expr {round($w)}]]
    set deck "* pcno matched stage with the RF_IN pad at W = $w um
.include models.spice
vs  src  0    dc 0 ac 1
rs  src  a    $rs
rg  a    b    $rg_pad
lg  b    p    $lg_pad
cpd p    0    $c_pad
cin p    g    $c_in
cgw g    0    $c_gate
vgb gb   0    dc $vgs
rb  gb   g    40k noisy=0
[device_line xm1 dm g s $w $nf]
ls  s    0    $ls_pad
vd  d    0    $vds
vdm d    dm   0
hd  od   0    vdm 1
.control
alter rs dtemp = [expr {$t_source - $t_device}]
ac lin 1 $f0 $f0
let zin = v(a)/(-i(vs))
let s11_pad = db(abs((zin - $rs)/(zin + $rs)))
print s11_pad
noise v(od) vs lin 1 $f0 $f0
let factor = inoise_spectrum^2/(4*$boltzmann*$t_source*$rs)
print factor
let transconductance = onoise_spectrum/inoise_spectrum
print transconductance
.endc
.end
"
    set v [simulate $name $deck {s11_pad factor transconductance}]
    if {[dict get $v s11_pad] > max($predicted_db, -30.0) + 1.0} {
        fail "$name: S11 of the matched stage is [dict get $v s11_pad] dB, against $predicted_db dB predicted"
    }
    dict set device $w pad_match 1
    dict set device $w ls_pad $ls_pad
    dict set device $w lg_pad $lg_pad
    dict set device $w rg_pad $rg_pad
    dict set device $w s11_pad [dict get $v s11_pad]
    dict set device $w nf_pad [db [dict get $v factor]]
    dict set device $w s21_pad [expr {20 * log10(2 * [dict get $v transconductance] * $rs)}]
}

# ----------------------------------------------------------------------------
# Closed form at each width
# ----------------------------------------------------------------------------

set rows {}
dict for {w data} $device {
    dict with data {}
    set delta_design [expr {$delta_per_gamma * $gamma}]
    foreach {key delta_value c_r c_i loss} [list \
        f_lossless $delta_design 0 $c_assumed 0 \
        f_lossy    $delta_design 0 $c_assumed $rg \
        f_kit      $delta $c_re $c_im $rg] {
        set value [noise_factor $q $gamma $alpha $ft $delta_value $c_r $c_i $loss]
        dict set device $w $key $value
        dict set device $w nf_[string range $key 2 end] [db $value]
    }
    dict set device $w nf_sim [db $f_sim]
    lappend rows [list $q $w]
}
set rows [lsort -real -index 0 $rows]

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

set columns {
    q_l       q         %.3f  1
    w_um      width     %.0f  1
    nf        nf        %d    1
    vgs_v     vgs       %.4f  1
    gm_ms     gm        %.3f  1e3
    gd0_ms    gd0       %.3f  1e3
    cgs_ff    cgs       %.2f  1e15
    cgd_ff    cgd       %.2f  1e15
    ft_ghz    ft        %.2f  1e-9
    gamma     gamma     %.4f  1
    delta_kit delta     %.4f  1
    c_kit_re  c_re      %.4f  1
    c_kit_im  c_im      %.4f  1
    ls_nh     ls        %.4f  1e9
    lg_nh     lg        %.3f  1e9
    lg_cgd_nh lg_tuned  %.3f  1e9
    rg_ohm    rg        %.3f  1
    nf_lossless_db  nf_lossless  %.4f  1
    nf_design_db    nf_lossy     %.4f  1
    nf_kit_db       nf_kit       %.4f  1
    nf_sim_db       nf_sim       %.4f  1
    s21_ideal_db    s21          %.3f  1
    ls_pad_nh       ls_pad       %.4f  1e9
    lg_pad_nh       lg_pad       %.3f  1e9
    nf_pad_db       nf_pad       %.4f  1
    s21_pad_db      s21_pad      %.3f  1
    s11_pad_db      s11_pad      %.2f  1
}
set header {}
foreach {title key form scale} $columns { lappend header $title }
set csv "# generated by design/pcno.tcl from ngspice runs at tt, 27 C; do not edit\n[join $header ,]\n"
set plot_data ""
puts [format "%6s %6s %7s %7s %8s %8s %8s %8s %8s" Q_L W_um Lg_nH F NF0_dB NF_dB NFkit_dB NFsim_dB S21_dB]
foreach row $rows {
    set data [dict get $device [lindex $row 1]]
    set line {}
    foreach {title key form scale} $columns {
        # a width that the pad leaves unmatched has no pad columns
        if {![dict exists $data $key]} {
            lappend line ""
            continue
        }
        set value [dict get $data $key]
        if {$form ne "%d"} { set value [expr {$value * $scale}] }
        lappend line [format $form $value]
    }
    append csv [join $line ,]\n
    dict with data {}
    set pad_value [expr {$pad_match ? $nf_pad : "?"}]
    append plot_data "$q $nf_lossless $nf_lossy $nf_kit $nf_sim $pad_value\n"
    puts [format "%6.2f %6.0f %7.2f %7.4f %8.3f %8.3f %8.3f %8.3f %8.2f" $q $width \
        [expr {$lg * 1e9}] $f_lossy $nf_lossless $nf_lossy $nf_kit $nf_sim $s21]
}
write_file [file join $root design pcno.csv] $csv
write_file [file join $work pcno.dat] $plot_data

# ----------------------------------------------------------------------------
# Optimum and width of M1
# ----------------------------------------------------------------------------
# M1 is 20 repeated units so that MB and M1S take two units each. Its width
# is the smallest whole unit count whose ngspice NF lies inside the window
# above that curve's minimum, because the curve is flat there and the gain
# of the stage falls as the width grows.

set design [optimum $rows $device nf_lossy]
set check [optimum $rows $device nf_sim]
set lossless [optimum $rows $device nf_lossless]
if {$design eq {}} { fail "the design curve has its minimum at an end of the sweep" }
if {$check eq {}} { fail "the ngspice curve has its minimum at an end of the sweep" }
lassign $design q_design w_design nf_design
lassign $check q_check w_check nf_check

set m1 {}
for {set fingers_per_unit 1} {$fingers_per_unit <= 20} {incr fingers_per_unit} {
    set w [expr {20.0 * $fingers_per_unit * $finger}]
    if {![dict exists $device $w]} { continue }
    if {[dict get $device $w nf_sim] <= $nf_check + $window_db} {
        set m1 [dict get $device $w]
        break
    }
}
if {$m1 eq {}} { fail "no whole unit count of M1 lies within $window_db dB of the ngspice optimum" }
if {[dict get $m1 width] / 10 < 12} { fail "MB would be narrower than 12 um" }

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

dict with m1 {}
puts ""
puts [format "Q_L,opt     = %.2f on the design curve (W = %.0f um, NF = %.2f dB)" $q_design $w_design $nf_design]
puts [format "              %.2f on the ngspice curve (W = %.0f um, NF = %.2f dB)" $q_check $w_check $nf_check]
if {$lossless eq {}} {
    puts "              none without the coil loss: that curve falls over the whole sweep"
}
puts [format "M1          = %.0f um, 20 units of %d fingers of %.0f um (MB and M1S 2 units)" \
    $width $fingers_per_unit $finger]
puts [format "Q_L         = %.2f" $q]
puts [format "Lg          = %.2f nH, %.2f nH with Cgd resonated" [expr {$lg * 1e9}] [expr {$lg_tuned * 1e9}]]
puts [format "Ls          = %.3f nH" [expr {$ls * 1e9}]]
puts [format "Rg          = %.2f ohm" $rg]
puts [format "NF          = %.2f dB design curve, %.2f dB without the coil loss" $nf_lossy $nf_lossless]
puts [format "              %.2f dB closed form and %.2f dB ngspice, kit gate noise" $nf_kit $nf_sim]
puts [format "S21, ideal  = %.1f dB, against %.1f dB at the design optimum" $s21 [at_q $rows $device $q_design s21]]
if {!$pad_match} { fail "the M1 width has no match with the RF_IN pad" }
puts [format "With pad    = %.0f fF on RF_IN and %.0f fF on the gate: Ls = %.3f nH, S11 = %.1f dB" \
    [expr {$c_pad * 1e15}] [expr {$c_gate * 1e15}] [expr {$ls_pad * 1e9}] $s11_pad]
puts [format "              Lg = %.2f nH on the board with the %.1f nH bond" \
    [expr {($lg_pad - $l_bond) * 1e9}] [expr {$l_bond * 1e9}]]
puts [format "              NF = %.2f dB, S21 = %.1f dB" $nf_pad $s21_pad]

# Width of the lowest NF with the pad, among the widths that it matches
set pad_best {}
foreach row $rows {
    set data [dict get $device [lindex $row 1]]
    if {![dict get $data pad_match]} { continue }
    if {$pad_best eq {} || [dict get $data nf_pad] < [lindex $pad_best 1]} {
        set pad_best [list [dict get $data width] [dict get $data nf_pad]]
    }
}
lassign $pad_best pad_width pad_nf
set pad_gap [expr {$nf_pad - $pad_nf}]
if {$pad_gap <= $window_db} {
    set verdict "M1 keeps its width, which lies within the window of that minimum"
} else {
    set verdict [format "M1 keeps its width, %.2f dB above that minimum" $pad_gap]
}
puts [format "              lowest NF with the pad %.2f dB at W = %.0f um" $pad_nf $pad_width]
puts "              $verdict"
puts ""
puts "The ngspice curve sets the width because it alone carries Cgd, which is a"
puts "quarter of Cgs here and which the closed form leaves out. The design curve,"
puts [format "with the long-channel gate noise, lies %.2f dB above its own minimum at" \
    [expr {$nf_lossy - $nf_design}]]
puts [format "this width, against %.1f dB of gain that the optimum width would give away." \
    [expr {$s21 - [at_q $rows $device $q_design s21]}]]
set deltas [lsort -real [lmap row $rows {dict get $device [lindex $row 1] delta}]]
puts [format "The kit gives the gate terminal a delta of only %.2f to %.2f, so its own" \
    [lindex $deltas 0] [lindex $deltas end]]
puts "curves read low."

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

set script "set terminal pngcairo size 640,400 font 'Sans,10'
set output '[file join $root doc img pcno_nf.png]'
set xlabel 'Q_L = 1 / (w_0 R_s C_{gs})'
set ylabel 'NF (dB)'
set logscale x
set xrange \[0.9:45\]
set xtics (1, 2, 3, 5, 10, 20, 40)
set datafile missing '?'
set yrange \[0:7\]
set key top left
set grid
set title 'M1 at 4.5 mA, L = 0.15 um, 2.44 GHz, tt, 27 C'
set arrow from $q,0 to $q,3.6 nohead dashtype 3
set label 'M1' at $q,3.8 center
set label 'generated by design/pcno.tcl' at screen 0.99,0.03 right font 'Sans,7'
plot '[file join $work pcno.dat]' using 1:2 with linespoints pointtype 7 pointsize 0.5 title 'closed form, lossless Lg', \\
     '' using 1:3 with linespoints pointtype 7 pointsize 0.5 title 'closed form, Lg at Q = 30', \\
     '' using 1:4 with lines dashtype 2 title 'closed form, kit gate noise, Lg at Q = 30', \\
     '' using 1:5 with points pointtype 6 title 'ngspice .noise, kit gate noise, Lg at Q = 30', \\
     '' using 1:6 with points pointtype 4 title 'ngspice .noise, as above with the drawn RF\\_IN pad'
"
write_file [file join $work pcno.gp] $script
file mkdir [file join $root doc img]
if {[catch {exec gnuplot [file join $work pcno.gp] 2>@1} message]} { fail "gnuplot: $message" }
