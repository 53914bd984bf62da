model compression records: gain against input power at 2.44 GHz
* ----------------------------------------------------------------------------
* model_steps.sp : tone stepped in power into one model card
* ----------------------------------------------------------------------------
* Template of sweeps/model_records.tcl. The header and cells are those of
* the model bench's run at the corner, so the deck takes its temperature,
* supplies and gate coil from there.

.control
pre_osdi @OSDI@
.endc

.include @HEADER@
.include @CELLS@
.include @CARD@

* ----------------------------------------------------------------------------
* Power steps
* ----------------------------------------------------------------------------
* Steps of 1 dB, each 16 periods and read over its last 10, as in the
* p1db bench. The power changes at a zero crossing of the tone. One spare
* period at the end keeps the last window inside the run.

.param pin_first     = -30
.param pin_step      = 1
.param step_count    = 27
.param step_cycles   = 16
.param settle_cycles = 6
.param t_stop        = {(step_count*step_cycles + 1)/2.44e9}
.csparam rf_pin_first     = {pin_first}
.csparam rf_pin_step      = {pin_step}
.csparam rf_step_count    = {step_count}
.csparam rf_step_cycles   = {step_cycles}
.csparam rf_settle_cycles = {settle_cycles}
.csparam t_stop           = {t_stop}

vdd_model       vdd_model   0  {vdd}
vdd_core_model  vddc_model  0  {vdd_core}

* available power in dBm on pin_level, 50 ohm source, off-chip gate coil
blevel   pin_level  0         v = pin_first + pin_step*floor(time*2.44e9/step_cycles)
brf      rf_source  0         v = sqrt(0.4*pow(10, v(pin_level)/10))*sin(2*pi*2.44e9*time)
rsource  rf_source  rf_board  50
xlg      rf_board   rf_bond   coil_gate
lbond    rf_bond    rf_in     1n
cpad     rf_in      0         {model_c_pad}
nsteps   rf_in      rf_out    vdd_model  vddc_model  0  lna_model
rload    rf_out     0         50

.control
set num_threads=1
save v(rf_out)
tran 5p $&t_stop 0 5p

set rf_output = "v(rf_out)"
set rf_load = 50
set rf_frequency = 2.44e9
set rf_pin_first = "$&rf_pin_first"
set rf_pin_step = "$&rf_pin_step"
set rf_step_count = "$&rf_step_count"
set rf_step_cycles = "$&rf_step_cycles"
set rf_settle_cycles = "$&rf_settle_cycles"
source benches/lib/rf_steps.ngs
let step = 0
while step < $rf_step_count
  let step_pin = rf_pin[step]
  let step_gain = rf_gain[step]
  echo "gain_step $&step_pin $&step_gain"
  let step = step + 1
end
echo "steps = $&step"
source benches/lib/rf_p1db.ngs
echo "ip1db_dbm = $rf_ip1db_dbm"
echo "deck_end = 1"
.endc
.end
