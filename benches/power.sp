power bench: supply power, power-down current and ATEST leakage
* ----------------------------------------------------------------------------
* power.sp : supply power, power-down current and ATEST leakage
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/fixture.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* A scratch transient of the whole macro at ss_cold, the slowest corner,
* put the core current within 0.1% of its final value 1.8 us after PD
* falls, so the normal window opens 2.8 us after it. ATEST settles within
* 10 ns of either TM edge. The power-down current falls for tens of
* microseconds as floating nodes leak down, but it is below 0.05 uA from
* 0.5 us on at every corner, so 1.5 us is enough for an upper limit.

.param t_wake      = 0.2u
.param t_normal    = 3.0u
.param t_tm_on     = 3.5u
.param t_tm_off    = 4.0u
.param t_off       = 4.5u
.param t_pd        = 5.0u
.param t_pd_window = 6.5u
.param t_window    = 0.5u
.param t_stop      = {t_pd_window + t_window}
.csparam t_normal    = {t_normal}
.csparam t_off       = {t_off}
.csparam t_pd_window = {t_pd_window}
.csparam t_window    = {t_window}
.csparam t_stop      = {t_stop}

* Trapezoidal ringing puts about 0.5 uA of point-to-point noise on the
* supply and ATEST currents in power-down, a hundred times the leakage
* being measured, so Gear integration is used.
.option method=gear

* control pins, 1 ns edges at the corner supply
vpd  pd_source 0 dc 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake + 1n} 0 {t_pd} 0
+ {t_pd + 1n} {vdd})
rpd  pd_source pd 50
vtm  tm_source 0 dc 0 pwl(0 0 {t_tm_on} 0 {t_tm_on + 1n} {vdd} {t_tm_off} {vdd}
+ {t_tm_off + 1n} 0)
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
* Normal mode
* ----------------------------------------------------------------------------

let window_end = t_normal + t_window
set supply_start = "$&t_normal"
set supply_stop = "$&window_end"
source benches/lib/supply.ngs
echo "supply_mw = $supply_power_mw"
echo "core_ma = $supply_core_ma"

* ----------------------------------------------------------------------------
* Normal mode after test mode
* ----------------------------------------------------------------------------

let window_end = t_off + t_window
set supply_start = "$&t_off"
set supply_stop = "$&window_end"
source benches/lib/supply.ngs
echo "atest_off_ua = $supply_atest_abs_ua"

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

let window_end = t_pd_window + t_window
set supply_start = "$&t_pd_window"
set supply_stop = "$&window_end"
source benches/lib/supply.ngs
echo "pd_current_ua = $supply_current_ua"
echo "atest_pd_ua = $supply_atest_abs_ua"
.endc
.end
