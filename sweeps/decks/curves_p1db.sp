compression curve of the trimmed macro for the datasheet
* ----------------------------------------------------------------------------
* curves_p1db.sp : gain against input power at 2.44 GHz
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/fixture.spice

* ----------------------------------------------------------------------------
* Power steps
* ----------------------------------------------------------------------------
* The steps, windows and source are those of the compression bench, so the
* 1 dB point is the bench's own.

.param pin_first     = -30
.param pin_step      = 2
.param step_count    = 14
.param step_cycles   = 16
.param settle_cycles = 6
.param t_stop        = {(step_count*step_cycles + 1)/2.44e9}
.csparam rf_pin_first     = {pin_first}
.csparam rf_pin_step      = {pin_step}
.csparam rf_step_count    = {step_count}
.csparam rf_step_cycles   = {step_cycles}
.csparam rf_settle_cycles = {settle_cycles}
.csparam t_stop           = {t_stop}

* normal mode
vpd  pd_source 0 dc 0
rpd  pd_source pd 50
vtm  tm_source 0 dc 0
rtm  tm_source tm 50

* available power in dBm on pin_level, 50 ohm source, off-chip gate coil
blevel   pin_level  0         v = pin_first + pin_step*floor(time*2.44e9/step_cycles)
brf      rf_source  0         v = sqrt(0.4*pow(10, v(pin_level)/10))*sin(2*pi*2.44e9*time)
rsource  rf_source  rf_board  50
xlg      rf_board   rf_bond   coil_gate
rload    rf_out     0         50

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd vdd_core vss
+ vss_rf lna_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source benches/lib/trim.ngs
save v(rf_out) i(vvddc)
tran 10p $&t_stop 0 10p

* ----------------------------------------------------------------------------
* Gain table and 1 dB point
* ----------------------------------------------------------------------------

set rf_output = "v(rf_out)"
set rf_load = 50
set rf_frequency = 2.44e9
set rf_pin_first = "$&rf_pin_first"
set rf_pin_step = "$&rf_pin_step"
set rf_step_count = "$&rf_step_count"
set rf_step_cycles = "$&rf_step_cycles"
set rf_settle_cycles = "$&rf_settle_cycles"
source benches/lib/rf_steps.ngs
let small_signal = rf_gain[0]
echo "gain_db = $&small_signal"
source benches/lib/rf_p1db.ngs
echo "ip1db_dbm = $rf_ip1db_dbm"

* ----------------------------------------------------------------------------
* Curve
* ----------------------------------------------------------------------------
* The table lives in the transient plot, whose scale is time, so it is
* copied into a plot of its own with the input power as the scale.

set tran_plot = $curplot
setplot new
let pin_dbm = {$tran_plot}.rf_pin
let gain_db = {$tran_plot}.rf_gain
let pout_dbm = pin_dbm + gain_db
setscale pin_dbm
wrdata p1db_curve.txt gain_db pout_dbm
.endc
.end
