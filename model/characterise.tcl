# ----------------------------------------------------------------------------
# characterise.tcl : model parameters and agreement at one corner
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] model_lib.tcl]

set root      [pwd]
set frequency 2.44e9
set band      {2.34e9 2.44e9 2.54e9}
set load      50

proc fail {message} {
    puts stderr "characterise.tcl: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) spice/lna_top.spice \
        benches/fixture.spice benches/lib/trim.ngs] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder

# Writes a deck under the run folder, runs it and returns its log. A deck
# that stops on an error, or never reaches its last line, fails the run.
proc run_deck {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set log  [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set status [catch {exec ngspice -b $deck >& $log}]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status || ![string match "*deck_end = 1*" $output]} {
        fail "$name.sp did not run to its end, see $log"
    }
    return $output
}

proc includes {} {
    global env root
    return [join [list \
        ".include \"[file normalize $env(SIGNOFF_HEADER)]\"" \
        ".include \"[file normalize $env(SIGNOFF_NETLIST)]\""] \n]
}

proc macro_includes {} {
    global root
    return [join [list [includes] \
        ".include \"[file join $root spice lna_top.spice]\"" \
        ".include \"[file join $root benches fixture.spice]\""] \n]
}

# ----------------------------------------------------------------------------
# RF_IN pad
# ----------------------------------------------------------------------------
# The diodes of rf_pad sit on the pin in front of the input network, whose
# reactance a series L and C then cannot follow. Their capacitance is read
# here, at the corner's supplies, and its current is taken off the pin's.

set pad_deck "model pad capacitance run, written by model/characterise.tcl
[includes]

vpad_vdd   pad_vdd   0  {vdd}
vpad_vddc  pad_vddc  0  {vdd_core}
vpad_in    pad_in    0  dc 0 ac 1
vpad_gate  pad_gate  0  dc 0.8 ac 0
xpad pad_in pad_gate pad_vdd pad_vddc 0 0 rf_pad

.control
set num_threads=1
ac lin 1 $frequency $frequency
let pad_c = imag(-i(vpad_in))/(2*pi*$frequency)
echo \"pad_c = \$&pad_c\"
alter vpad_in ac = 0
alter vpad_gate ac = 1
ac lin 1 $frequency $frequency
let gate_c = imag(-i(vpad_gate))/(2*pi*$frequency)
echo \"gate_c = \$&gate_c\"
echo \"deck_end = 1\"
.endc
.end"

if {[catch {
    set pad_log [run_deck pad $pad_deck]
    set c_pad  [model::figure $pad_log pad_c]
    set c_gate [model::figure $pad_log gate_c]
} message]} {
    fail $message
}
if {!($c_pad > 10e-15 && $c_pad < 2e-12)} {
    fail "pad capacitance $c_pad F is outside 10 fF to 2 pF"
}

# the fixture's RF_IN bond, for the model's own decks
set bond 1n

# The macro in normal mode, with the RF_IN pad's value for the decks
set macro_block "
vpd  pd_source 0 dc 0
rpd  pd_source pd 50
vtm  tm_source 0 dc 0
rtm  tm_source tm 50

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd vdd_core vss
+ vss_rf lna_top
.csparam pad_capacitance = $c_pad"

# S21 over the band as the sp bench takes it
set band_control "
set rf_frequency = $frequency
set rf_band_low = 2.40e9
set rf_band_high = 2.48e9
sp lin 9 2.40e9 2.48e9
source benches/lib/rf_band.ngs"

# ----------------------------------------------------------------------------
# Transistors: operating point, S21 and the small-signal network
# ----------------------------------------------------------------------------
# The ports and sense sources sit where the sp bench has its ports, so the
# pin voltages and currents are those of the macro in its package.

set network_deck "model network runs on transistors, written by model/characterise.tcl
[macro_includes]
$macro_block

vport1  rf_board  0        dc 0 ac 1 portnum 1 z0 50
xlg     rf_board  rf_coil  coil_gate
vin     rf_coil   rf_bond  dc 0
vout    rf_out    rf_port  dc 0
vport2  rf_port   0        dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
source benches/lib/trim.ngs
echo \"c_pad = \$&pad_capacitance\"

op
let supply_core = -i(vvddc)
let supply_bias = -i(vvdd)
echo \"i_core = \$&supply_core\"
echo \"i_bias = \$&supply_bias\"

$band_control
echo \"transistor_s21_db = \$rf_s21_db\"

* drive at RF_IN, then at RF_OUT
ac lin 3 [lindex $band 0] [lindex $band 2]
let point = 0
while point < 3
  let forward_in_re = real(v(rf_in)\[point\])
  let forward_in_im = imag(v(rf_in)\[point\])
  let forward_current_re = real(i(vin)\[point\])
  let forward_current_im = imag(i(vin)\[point\])
  let forward_out_re = real(v(rf_out)\[point\])
  let forward_out_im = imag(v(rf_out)\[point\])
  let forward_pad_re = real(v(rf_in)\[point\] - v(vss)\[point\])
  let forward_pad_im = imag(v(rf_in)\[point\] - v(vss)\[point\])
    let forward_source_re = real(v(xlna.xmacro.src)\[point\])
  let forward_source_im = imag(v(xlna.xmacro.src)\[point\])
  let forward_coil_re = real(i(l.xlna.xmacro.xcoil.xls.lcoil)\[point\])
  let forward_coil_im = imag(i(l.xlna.xmacro.xcoil.xls.lcoil)\[point\])
  echo \"forward \$&point \$&forward_in_re \$&forward_in_im \$&forward_current_re \$&forward_current_im \$&forward_out_re \$&forward_out_im \$&forward_pad_re \$&forward_pad_im \$&forward_source_re \$&forward_source_im \$&forward_coil_re \$&forward_coil_im\"
  let point = point + 1
end

alter vport1 acmag = 0
alter vport2 acmag = 1
ac lin 3 [lindex $band 0] [lindex $band 2]
let point = 0
while point < 3
  let reverse_out_re = real(v(rf_out)\[point\])
  let reverse_out_im = imag(v(rf_out)\[point\])
  let reverse_current_re = real(-i(vout)\[point\])
  let reverse_current_im = imag(-i(vout)\[point\])
  let reverse_drain_re = real(v(xlna.xmacro.drn)\[point\])
  let reverse_drain_im = imag(v(xlna.xmacro.drn)\[point\])
  let reverse_coil_re = real(-i(l.xlna.xmacro.xcoil.xld.lcoil)\[point\])
  let reverse_coil_im = imag(-i(l.xlna.xmacro.xcoil.xld.lcoil)\[point\])
  echo \"reverse \$&point \$&reverse_out_re \$&reverse_out_im \$&reverse_current_re \$&reverse_current_im \$&reverse_drain_re \$&reverse_drain_im \$&reverse_coil_re \$&reverse_coil_im\"
  let point = point + 1
end
echo \"deck_end = 1\"
.endc
.end"

# ----------------------------------------------------------------------------
# Transistors: noise and a tone stepped in power
# ----------------------------------------------------------------------------
# The steps are those of the p1db bench, with the RF_IN current read in
# each step beside the output tone.

set step_count    14
set step_cycles   16
set settle_cycles 6
set pin_first     -30
set pin_step      2
set t_steps [expr {($step_count*$step_cycles + 1)/$frequency}]

set steps_control "
set rf_output = \"v(rf_out)\"
set rf_load = $load
set rf_frequency = $frequency
set rf_pin_first = $pin_first
set rf_pin_step = $pin_step
set rf_step_count = $step_count
set rf_step_cycles = $step_cycles
set rf_settle_cycles = $settle_cycles
source benches/lib/rf_steps.ngs
source benches/lib/rf_p1db.ngs"

# The RF_IN pad's current is taken off the pin's.
set input_tones "
let step = 0
while step < $step_count
  let step_start = (step*$step_cycles + $settle_cycles)/$frequency
  set tone_start = \"\$&step_start\"
  set tone_signal = \"i(vin) - pad_capacitance*deriv(v(rf_in) - v(vss))\"
  source benches/lib/tone.ngs
  set step_input = \$tone_amplitude
  set tone_signal = \"v(rf_out)\"
  source benches/lib/tone.ngs
  echo \"step \$&step \$step_input \$tone_amplitude\"
  let step = step + 1
end"

set stepped_source "
blevel   pin_level  0          v = $pin_first + $pin_step*floor(time*$frequency/$step_cycles)
brf      rf_tone    0          v = sqrt(0.4*pow(10, v(pin_level)/10))*sin(2*pi*$frequency*time)
vrf      rf_source  rf_tone    dc 0 ac 1
rsource  rf_source  rf_board   50
xlg      rf_board   rf_coil    coil_gate
vin      rf_coil    rf_bond    dc 0
rload    rf_out     0          $load noisy=0"

set noise_control "
set rf_noise_output = \"v(rf_out)\"
set rf_noise_input = vrf
set rf_noise_resistor = rsource
set rf_noise_resistance = 50
set rf_frequency = $frequency
source benches/lib/rf_noise.ngs"

set signal_deck "model noise and compression runs on transistors, written by model/characterise.tcl
[macro_includes]
$macro_block
$stepped_source

.control
set num_threads=1
source benches/lib/trim.ngs
$noise_control
echo \"transistor_nf_db = \$rf_nf_db\"

* KLU from here on only, because it breaks .noise
option klu
save v(rf_out) i(vin) v(rf_in) v(vss)
tran 10p $t_steps 0 10p
$steps_control
$input_tones
echo \"transistor_ip1db_dbm = \$rf_ip1db_dbm\"
echo \"deck_end = 1\"
.endc
.end"

if {[catch {
    set network_log [run_deck network $network_deck]
    set signal_log  [run_deck signal $signal_deck]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

if {[catch {
    set forward [model::points $network_log forward 12]
    set reverse [model::points $network_log reverse 8]
    set c_pad   [model::figure $network_log c_pad]

    set input_impedances  {}
    foreach row $forward point $band {
        lassign $row vr vi ir ii or oi pr pi
        set current [model::pin_current [list $ir $ii] [list $pr $pi] $c_pad $point]
        lappend input_impedances [model::div [list $vr $vi] $current]
    }
    # the drain per RF_OUT current, and the drain per load coil current
    lassign [lindex $reverse 1] vr vi ir ii dr di lr li
    set output_impedance [model::div [list $vr $vi] [list $ir $ii]]
    set tank_impedance   [model::div [list $dr $di] [list $ir $ii]]
    set coil_impedance   [model::div [list $dr $di] [list $lr $li]]
    lassign [lindex $forward 1] vr vi ir ii or oi pr pi sr si cr ci
    set current [model::pin_current [list $ir $ii] [list $pr $pi] $c_pad $frequency]
    set transfer [model::div [list $or $oi] $current]
    set degeneration [model::div [list $sr $si] [list $cr $ci]]

    set parameters [model::input_network $frequency [lindex $input_impedances 1] $degeneration]
    set parameters [dict merge $parameters \
        [model::output_network $frequency $tank_impedance $coil_impedance $output_impedance]]
    dict set parameters gm [model::transconductance $parameters $frequency $transfer $load]

    lassign [model::steps $signal_log $step_count] inputs outputs
    dict set parameters gm3 [model::cubic_term [dict get $parameters gm] \
        [dict get $parameters c_in] $frequency $inputs $outputs]

    dict set parameters i_core [model::figure $network_log i_core]
    dict set parameters i_bias [model::figure $network_log i_bias]
    set transistor_s21   [model::figure $network_log transistor_s21_db]
    set transistor_nf    [model::figure $signal_log transistor_nf_db]
    set transistor_p1db  [model::figure $signal_log transistor_ip1db_dbm]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
# Two instances of the model: one between sp ports and one behind the
# stepped source of the transistor run. sp switches every other source
# off, and the noise and tone runs leave the ports at 0 V.

proc model_card {name parameters gamma} {
    set card ".model $name lna_model"
    foreach key {r_in l_in c_in gm gm3 g_tank c_tank r_tank l_tank c_out i_core i_bias} {
        append card "\n+ $key=[format %.6e [dict get $parameters $key]]"
    }
    append card "\n+ gamma=[format %.6e $gamma]"
    return $card
}

proc model_deck {title cards instances control} {
    return "$title, written by model/characterise.tcl
[includes]

vdd_model       vdd_model   0  {vdd}
vdd_core_model  vddc_model  0  {vdd_core}
$cards
$instances

.control
set num_threads=1
$control
echo \"deck_end = 1\"
.endc
.end"
}

# Channel noise: the line through gamma 0 and 1
set gamma_cards "[model_card lna_quiet $parameters 0]\n[model_card lna_unit $parameters 1]"
set gamma_instances "
vrf      rf_source  0          dc 0 ac 1
rsource  rf_source  rf_board   50
xlg      rf_board   rf_pin     coil_gate
lbond    rf_pin     rf_in      $bond
cpad     rf_in      0          $c_pad
nquiet   rf_in      rf_out     vdd_model  vddc_model  0  lna_quiet
rload    rf_out     0          $load noisy=0

vrf_unit      rf_source_unit  0              dc 0 ac 1
rsource_unit  rf_source_unit  rf_board_unit  50
xlg_unit      rf_board_unit   rf_pin_unit    coil_gate
lbond_unit    rf_pin_unit     rf_in_unit     $bond
cpad_unit     rf_in_unit      0              $c_pad
nunit         rf_in_unit      rf_out_unit    vdd_model  vddc_model  0  lna_unit
rload_unit    rf_out_unit     0              $load noisy=0"
set gamma_control "
$noise_control
echo \"quiet_nf_db = \$rf_nf_db\"
set rf_noise_output = \"v(rf_out_unit)\"
set rf_noise_input = vrf_unit
set rf_noise_resistor = rsource_unit
source benches/lib/rf_noise.ngs
echo \"unit_nf_db = \$rf_nf_db\"
"

if {[catch {
    set gamma_log [run_deck model_gamma [model_deck "model channel noise runs" \
        $gamma_cards $gamma_instances $gamma_control]]
    set gamma [model::noise_gamma [model::figure $gamma_log quiet_nf_db] \
        [model::figure $gamma_log unit_nf_db] $transistor_nf]
    dict set parameters gamma $gamma
} message]} {
    fail $message
}

# Agreement, compression and intercept
set tone_low   2.44e9
set tone_high  2.45e9
set tone_im3   2.43e9
set tone_dbm   -30
set tone_start 20e-9
set tone_stop  [expr {$tone_start + 100e-9}]

set model_instances "
vport1  rf_board_sp  0            dc 0 ac 1 portnum 1 z0 50
xlg_sp  rf_board_sp  rf_pin_sp    coil_gate
lbond_sp rf_pin_sp   rf_in_sp     $bond
cpad_sp rf_in_sp     0            $c_pad
nsp     rf_in_sp     rf_out_sp    vdd_model  vddc_model  0  lna_fitted
vport2  rf_out_sp    0            dc 0 ac 0 portnum 2 z0 50
$stepped_source
lbond   rf_bond rf_in   $bond
cpad    rf_in   0       $c_pad
nsteps  rf_in   rf_out  vdd_model  vddc_model  0  lna_fitted

btwo      rf_two     0           v = sqrt(0.4*pow(10, $tone_dbm/10))*(sin(2*pi*$tone_low*time) + sin(2*pi*$tone_high*time))
rtwo      rf_two     rf_board_2  50
xlg_two   rf_board_2 rf_pin_two  coil_gate
lbond_two rf_pin_two rf_in_two   $bond
cpad_two  rf_in_two  0           $c_pad
ntwo      rf_in_two  rf_out_two  vdd_model  vddc_model  0  lna_fitted
rload_two rf_out_two 0           $load"

set model_control "
op
let model_supply = -i(vdd_core_model) - i(vdd_model)
echo \"model_supply = \$&model_supply\"

$band_control
echo \"model_s21_db = \$rf_s21_db\"
$noise_control
echo \"model_nf_db = \$rf_nf_db\"

save v(rf_out) i(vin) v(rf_out_two)
tran 5p $tone_stop 0 5p
$steps_control
echo \"model_ip1db_dbm = \$rf_ip1db_dbm\"

set tone_cycles = 244
set tone_frequency = $tone_low
set tone_start = $tone_start
set tone_signal = \"v(rf_out_two)\"
source benches/lib/tone.ngs
echo \"two_tone_fundamental = \$tone_amplitude\"
set tone_cycles = 243
set tone_frequency = $tone_im3
source benches/lib/tone.ngs
echo \"two_tone_im3 = \$tone_amplitude\""

if {$tone_stop < $t_steps} {
    fail "the two-tone run ends before the power steps"
}

if {[catch {
    set model_log [run_deck model [model_deck "model agreement runs" \
        [model_card lna_fitted $parameters $gamma] $model_instances $model_control]]
    set model_s21  [model::figure $model_log model_s21_db]
    set model_nf   [model::figure $model_log model_nf_db]
    set model_p1db [model::figure $model_log model_ip1db_dbm]
    set iip3 [model::iip3_dbm $tone_dbm [model::figure $model_log two_tone_fundamental] \
        [model::figure $model_log two_tone_im3] $load]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set handle [open [file join $folder lna_model.mod] w]
puts $handle "* lna_model parameters at corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {unnamed}}], written by model/characterise.tcl"
puts $handle [format ".param model_c_pad = %.6e" $c_pad]
puts $handle [model_card lna_model $parameters $gamma]
close $handle

puts [format "s21_error_db = %.4f" [expr {abs($model_s21 - $transistor_s21)}]]
puts [format "iip3_dbm = %.3f" $iip3]
puts [format "s21_db = %.3f" $model_s21]
puts [format "transistor_s21_db = %.3f" $transistor_s21]
puts [format "ip1db_dbm = %.3f" $model_p1db]
puts [format "transistor_ip1db_dbm = %.3f" $transistor_p1db]
puts [format "nf_db = %.3f" $model_nf]
puts [format "transistor_nf_db = %.3f" $transistor_nf]
puts [format "pad_rf_in_ff = %.2f" [expr {$c_pad*1e15}]]
puts [format "pad_gate_ff = %.2f" [expr {$c_gate*1e15}]]
puts [format "r_in_ohm = %.3f" [dict get $parameters r_in]]
puts [format "l_in_nh = %.4f" [expr {[dict get $parameters l_in]*1e9}]]
puts [format "c_in_pf = %.4f" [expr {[dict get $parameters c_in]*1e12}]]
puts [format "gm_ms = %.3f" [expr {[dict get $parameters gm]*1e3}]]
puts [format "gm3_ma_per_v3 = %.3f" [expr {[dict get $parameters gm3]*1e3}]]
puts [format "gamma = %.3f" $gamma]
puts [format "g_tank_ms = %.4f" [expr {[dict get $parameters g_tank]*1e3}]]
puts [format "c_tank_pf = %.4f" [expr {[dict get $parameters c_tank]*1e12}]]
puts [format "r_tank_ohm = %.3f" [dict get $parameters r_tank]]
puts [format "l_tank_nh = %.4f" [expr {[dict get $parameters l_tank]*1e9}]]
puts [format "c_out_pf = %.4f" [expr {[dict get $parameters c_out]*1e12}]]
puts [format "i_core_ma = %.4f" [expr {[dict get $parameters i_core]*1e3}]]
puts [format "i_bias_ma = %.4f" [expr {[dict get $parameters i_bias]*1e3}]]
