sense bench: test-pin current against one tenth of the core current
* ----------------------------------------------------------------------------
* sense.sp : test-pin current against one tenth of the core current
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/fixture.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* ATEST settled within 10 ns of the TM edge in a scratch transient of the
* whole macro at every corner, ss_cold included. The window opens 0.5 us
* after the edge to leave room for mismatch draws.

.param t_tm_on  = 0.1u
.param t_sense  = 0.6u
.param t_window = 0.4u
.param t_stop   = {t_sense + t_window}
.csparam t_sense  = {t_sense}
.csparam t_window = {t_window}
.csparam t_stop   = {t_stop}

* control pins, 1 ns edge at the corner supply
vpd  pd_source 0 dc 0
rpd  pd_source pd 50
vtm  tm_source 0 dc 0 pwl(0 0 {t_tm_on} 0 {t_tm_on + 1n} {vdd})
rtm  tm_source tm 50

* board terminations, no RF drive
rsource  rf_board  0      50
xlg      rf_board  rf_bond  coil_gate
rload    rf_out    0      50

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd vdd_core vss
+ vss_rf lna_top

.control
set num_threads=1
source benches/lib/trim.ngs
option klu
save v(vdd) v(vdd_core) i(vvdd) i(vvddc) i(vatest)
tran 5n $&t_stop

* ----------------------------------------------------------------------------
* Test mode
* ----------------------------------------------------------------------------

let window_end = t_sense + t_window
set supply_start = "$&t_sense"
set supply_stop = "$&window_end"
source benches/lib/supply.ngs
if $?supply_sense_pct = 0
  echo "sense.sp: no VDD_CORE current in test mode"
  quit 1
end
echo "core_ma = $supply_core_ma"
echo "atest_ua = $supply_atest_ua"
echo "error_pct = $supply_sense_pct"
.endc
.end
