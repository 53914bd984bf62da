compression bench: input 1 dB point of the trimmed macro at 2.44 GHz
* ----------------------------------------------------------------------------
* p1db.sp : tone stepped in power through the 50 ohm source and Lg
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/fixture.spice

* ----------------------------------------------------------------------------
* Power steps
* ----------------------------------------------------------------------------
* Each step is 16 periods and is read over its last 10. The input network
* has a Q_L of about 4, so 6 periods settle it. The bias drifts more
* slowly under a large tone: steps of 80 periods put the point 0.2 dB
* lower at tt. The power changes at a zero crossing of the tone, so the
* source has no step in voltage. One spare period at the end keeps the
* last window inside the run.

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
xlg      rf_board   rf_bond     coil_gate
rload    rf_out     0         50

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd vdd_core vss
+ vss_rf lna_top

.control
set num_threads=1
source benches/lib/trim.ngs
option klu
save v(rf_out) i(vvddc) i(l.xlna.xmacro.xcoil.xls.lcoil)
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
* Peak drain current of M1 at the 1 dB point
* ----------------------------------------------------------------------------
* The source coil carries M1 and the replica MB. MB's share is the coil
* current less the VDD_CORE current at the operating point, and is taken
* off. The Cgs current that the coil also carries is in quadrature with
* the channel current, so it adds only in second order to the peak.

let drain_current = i(l.xlna.xmacro.xcoil.xls.lcoil) - (i(l.xlna.xmacro.xcoil.xls.lcoil)[0] + i(vvddc)[0])
let window_start = ($rf_p1db_step*$rf_step_cycles + $rf_settle_cycles)/$rf_frequency
let window_end = ($rf_p1db_step + 1)*$rf_step_cycles/$rf_frequency
unlet drain_peak
meas tran drain_peak max drain_current from=$&window_start to=$&window_end

* a failed measure leaves rf_ready at 0 and stops the run
set rf_ready = 0
if drain_peak > 0
  set rf_ready = 1
end
if $rf_ready = 0
  echo "p1db.sp: no peak drain current in the 1 dB step"
  quit 1
end
let drain_peak_ma = drain_peak*1000
echo "id_peak_ma = $&drain_peak_ma"
.endc
.end
