# ----------------------------------------------------------------------------
# test_model_lib.tcl : model parameters from known networks
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source [file join $root model model_lib.tcl]

set pi $model::pi
set f0 2.44e9
set w0 [expr {2*$pi*$f0}]
set band {2.34e9 2.44e9 2.54e9}

proc relative {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance*abs($expected)}]
}

proc expect_near {case value expected tolerance} {
    report $case [relative $value $expected $tolerance] "got $value, expected $expected"
}

proc expect_error {case script pattern} {
    set failed [catch {uplevel 1 $script} message]
    report $case [expr {$failed && [string match $pattern $message]}] \
        "expected an error like \"$pattern\", got \"$message\""
}

proc read_case {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Log lines
# ----------------------------------------------------------------------------

set log [read_case model_network.log]
expect_near figure_known [model::figure $log transistor_s21_db] 12.218 1e-9
expect_near figure_last_wins [model::figure $log i_core] 0.00448757 1e-9
expect_error figure_missing {model::figure $log transistor_nf_db} "no value of*"
expect_error figure_nan {model::figure $log c_pad} "*not a number*"
expect_error figure_garbled {model::figure $log i_bias} "*not a number*"

set rows [model::points $log forward 4]
expect_near points_known [lindex $rows 2 3] -0.00108 1e-9
expect_error points_short {model::points $log reverse 4} "garbled reverse point*"
expect_error points_missing {model::points $log sideways 4} "expected three sideways points, found 0"

lassign [model::steps [read_case model_steps.log] 4] inputs outputs
report steps_known [expr {$inputs eq {1e-3 1.26e-3 1.58e-3 2e-3} && [lindex $outputs 3] == 0.16}] \
    "got $inputs and $outputs"
expect_error steps_garbled {model::steps [read_case model_steps_garbled.log] 4} "garbled power step*"
expect_error steps_count {model::steps [read_case model_steps.log] 5} "expected 5 power steps, found 4"

# ----------------------------------------------------------------------------
# Pin current
# ----------------------------------------------------------------------------
# 150 fF driven by -j1 V carries w C = 2.30 mA in phase, which the pin's
# 10 mA loses.

set pin [model::pin_current {0.01 0} {0 -1} 150e-15 $f0]
expect_near pin_current_real [lindex $pin 0] [expr {0.01 - $w0*150e-15}] 1e-9
report pin_current_imaginary [expr {abs([lindex $pin 1]) < 1e-12}] "imaginary part [lindex $pin 1]"

# ----------------------------------------------------------------------------
# Input network
# ----------------------------------------------------------------------------

set r 57.0
set l 1.15e-9
set c 0.34e-12
set z [list $r [expr {$w0*$l - 1/($w0*$c)}]]
set input [model::input_network $f0 $z [list 0.6 [expr {$w0*$l}]]]
expect_near input_r [dict get $input r_in] $r 1e-9
expect_near input_l [dict get $input l_in] $l 1e-9
expect_near input_c [dict get $input c_in] $c 1e-9
expect_error input_capacitive_degeneration {model::input_network $f0 $z {0.6 -5}} "*not inductive*"
expect_error input_no_capacitance {model::input_network $f0 {57 30} [list 0.6 [expr {$w0*$l}]]} \
    "*no series capacitance*"
expect_error input_negative_r {model::input_network $f0 [list -3 [lindex $z 1]] [list 0.6 [expr {$w0*$l}]]} \
    "*not positive*"

# ----------------------------------------------------------------------------
# Output tank and DC block
# ----------------------------------------------------------------------------
# A drain node of known G and C beside a coil branch of known r and L,
# with the DC block to RF_OUT, is recovered at f0.

set g 2.6e-3
set ct 0.38e-12
set rt 27.0
set lt 5.7e-9
set co 2.05e-12
set zc [list $rt [expr {$w0*$lt}]]
set zt [model::div {1 0} [model::add [list $g [expr {$w0*$ct}]] [model::div {1 0} $zc]]]
set zo [model::add $zt [list 0 [expr {-1/($w0*$co)}]]]
set network [model::output_network $f0 $zt $zc $zo]
expect_near tank_g [dict get $network g_tank] $g 1e-9
expect_near tank_c [dict get $network c_tank] $ct 1e-9
expect_near tank_r [dict get $network r_tank] $rt 1e-9
expect_near tank_l [dict get $network l_tank] $lt 1e-9
expect_near tank_c_out [dict get $network c_out] $co 1e-9
expect_near tank_round_trip [lindex [model::tank_impedance $network $w0] 0] [lindex $zt 0] 1e-9
expect_error tank_inductive_block {model::output_network $f0 $zt $zc [model::add $zt {0 40}]} \
    "*not capacitive*"
expect_error tank_capacitive_coil {model::output_network $f0 $zt [list $rt -40] $zo} \
    "*not inductive*"
expect_error tank_lossless_coil {model::output_network $f0 $zt [list 0 [lindex $zc 1]] $zo} \
    "*not positive*"
# a drain that holds less conductance than the coil branch alone has a
# negative G beside it, and one that gives power is refused
set feedback [dict get [model::output_network $f0 [model::mul $zc {2 0}] $zc $zo] g_tank]
expect_near tank_negative_g $feedback [expr {-0.5*[lindex [model::div {1 0} $zc] 0]}] 1e-9
set active [model::div {1 0} [model::add [list -0.1 [expr {$w0*$ct}]] [model::div {1 0} $zc]]]
expect_error tank_active {model::output_network $f0 $active $zc $zo} "*gives power*"
set inductive_node [model::div {1 0} [model::add [list $g [expr {-$w0*$ct}]] [model::div {1 0} $zc]]]
expect_error tank_inductive_node {model::output_network $f0 $inductive_node $zc $zo} \
    "*beside the coil branch is not capacitive*"

# ----------------------------------------------------------------------------
# Transconductance
# ----------------------------------------------------------------------------
# Drain current gm i/(j w c_in) into the tank, c_out and 50 ohm, solved
# here by nodal admittance.

set parameters [dict merge $input $network]
set gm 25e-3
set control [model::div {1 0} [list 0 [expr {$w0*[dict get $parameters c_in]}]]]
set drain_current [model::mul [list $gm 0] $control]
set tank_admittance [model::div {1 0} [model::tank_impedance $parameters $w0]]
set branch [model::add [list 0 [expr {-1/($w0*$co)}]] {50 0}]
set node [model::add $tank_admittance [model::div {1 0} $branch]]
set drain [model::div $drain_current $node]
set transfer [model::div [model::mul $drain {50 0}] $branch]
expect_near gm_known [model::transconductance $parameters $f0 $transfer 50] $gm 1e-9
expect_near gm_twice [model::transconductance $parameters $f0 [model::mul $transfer {2 0}] 50] [expr {2*$gm}] 1e-9

# ----------------------------------------------------------------------------
# Third-order term
# ----------------------------------------------------------------------------
# Steps 2 dB apart from a cubic with gm3 = -55 mA/V^3. Steps past 1 dB of
# compression carry half their output, which must not reach the line.

proc cubic_steps {gm gm3 c_in frequency count {beyond 1}} {
    set w [expr {2*$::pi*$frequency}]
    set inputs {}
    set outputs {}
    for {set step 0} {$step < $count} {incr step} {
        set current [expr {1e-4*pow(10, 2*$step/20.0)}]
        set control [expr {$current/($w*$c_in)}]
        set ratio [expr {1 + 0.75*$gm3/$gm*$control*$control}]
        if {$ratio < pow(10, -1/20.0)} {
            set ratio [expr {$ratio*$beyond}]
        }
        lappend inputs $current
        lappend outputs [expr {123.0*$current*$ratio}]
    }
    return [list $inputs $outputs]
}

lassign [cubic_steps $gm -55e-3 $c $f0 14 0.5] inputs outputs
expect_near cubic_known [model::cubic_term $gm $c $f0 $inputs $outputs] -55e-3 1e-9
lassign [cubic_steps $gm 30e-3 $c $f0 6] inputs outputs
expect_near cubic_expanding [model::cubic_term $gm $c $f0 $inputs $outputs] 30e-3 1e-9
lassign [cubic_steps $gm -8 $c $f0 3 1] inputs outputs
expect_error cubic_too_few {model::cubic_term $gm $c $f0 $inputs $outputs} "fewer than three steps*"
expect_error cubic_lengths {model::cubic_term $gm $c $f0 {1e-3 2e-3 3e-3} {1 2}} "at least three steps*"
expect_error cubic_silent_step {model::cubic_term $gm $c $f0 {1e-3 2e-3 3e-3} {1 0 3}} "a step has no tone"

# ----------------------------------------------------------------------------
# Channel noise and intercept
# ----------------------------------------------------------------------------

set quiet 0.8
set unit 1.6
set target [expr {10*log10(pow(10, $quiet/10.0) + 0.9*(pow(10, $unit/10.0) - pow(10, $quiet/10.0)))}]
expect_near gamma_known [model::noise_gamma $quiet $unit $target] 0.9 1e-9
expect_error gamma_below_quiet {model::noise_gamma $quiet $unit 0.5} "*already noisier*"
expect_error gamma_silent {model::noise_gamma $unit $quiet 2.0} "*adds no noise*"

# -18 dBm and -73 dBm into 50 ohm from -30 dBm a tone: IIP3 = -30 + 55/2
proc amplitude {dbm} {
    return [expr {sqrt(2*50*1e-3*pow(10, $dbm/10.0))}]
}
expect_near iip3_known [model::iip3_dbm -30 [amplitude -18] [amplitude -73] 50] -2.5 1e-9
expect_error iip3_swapped {model::iip3_dbm -30 [amplitude -73] [amplitude -18] 50} "*not below*"
expect_error iip3_silent {model::iip3_dbm -30 [amplitude -18] 0 50} "*not positive*"

# ----------------------------------------------------------------------------
# Characterisation without its netlist
# ----------------------------------------------------------------------------

set folder [file join $root build tests model_missing]
file mkdir $folder
set status [catch {exec env SIGNOFF_HEADER=[file join $folder no_header.spice] \
    SIGNOFF_NETLIST=[file join $folder no_netlist.spice] SIGNOFF_DIR=$folder \
    tclsh [file join $root model characterise.tcl] 2>@1} output]
report characterise_missing_header [expr {$status && ![string match "*s21_error_db*" $output]}] \
    "ran without its header: $output"

finish
