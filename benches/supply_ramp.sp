supply ramp bench: rail clamp and core current after a 1 us supply ramp
* ----------------------------------------------------------------------------
* supply_ramp.sp : rail clamp and core current after a supply ramp
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/fixture.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* VDD and VDD_CORE rise together from 0 in 1 us, with the set trim bits
* rising beside them, because fuses fed from VDD cannot lead it. The clamp
* is read 10 us after the ramp, and the core current over the last 0.5 us
* is compared with a separate run whose supplies stand at the corner from
* the start, as is the VDD current that the clamp adds.

.param t_ramp   = 1u
.param t_clamp  = {t_ramp + 10u}
.param t_stop   = 15u
.param t_steady = 5u
.param t_window = 0.5u
.csparam t_ramp   = {t_ramp}
.csparam t_clamp  = {t_clamp}
.csparam t_stop   = {t_stop}
.csparam t_steady = {t_steady}
.csparam t_window = {t_window}

* Gear, because trapezoidal ringing on the supply currents is larger than
* the clamp leakage being read.
.option method=gear

* control pins, normal mode
vpd  pd_source 0 dc 0
rpd  pd_source pd 50
vtm  tm_source 0 dc 0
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
save i(vvddc) i(vvdd)

* ----------------------------------------------------------------------------
* Steady supplies
* ----------------------------------------------------------------------------

tran 10n $&t_steady
let window_start = t_steady - t_window
let steady_core = 1e99
meas tran steady_core avg i(vvddc) from=$&window_start to=$&t_steady
if steady_core = 1e99
  echo "supply_ramp.sp: no steady VDD_CORE current"
  quit 1
end
let steady_core = -steady_core
if steady_core < 1m
  echo "supply_ramp.sp: the core draws no current with steady supplies"
  quit 1
end
set steady_core = "$&steady_core"
let steady_vdd = 1e99
meas tran steady_vdd avg i(vvdd) from=$&window_start to=$&t_steady
if steady_vdd = 1e99
  echo "supply_ramp.sp: no steady VDD current"
  quit 1
end
set steady_vdd = "$&steady_vdd"

* ----------------------------------------------------------------------------
* Ramp
* ----------------------------------------------------------------------------
* Each source also gets dc 0, because the operating point takes the dc
* value and not the first point of the ramp.

let ramp_level = corner_vdd
alter vvdd dc = 0
alter @vvdd[pwl] = [ 0 0 $&t_ramp $&ramp_level ]
let ramp_level = corner_vdd_core
alter vvddc dc = 0
alter @vvddc[pwl] = [ 0 0 $&t_ramp $&ramp_level ]
let ramp_level = corner_vdd*$trim_b0
alter vt0 dc = 0
alter @vt0[pwl] = [ 0 0 $&t_ramp $&ramp_level ]
let ramp_level = corner_vdd*$trim_b1
alter vt1 dc = 0
alter @vt1[pwl] = [ 0 0 $&t_ramp $&ramp_level ]
let ramp_level = corner_vdd*$trim_b2
alter vt2 dc = 0
alter @vt2[pwl] = [ 0 0 $&t_ramp $&ramp_level ]
let ramp_level = corner_vdd*$trim_b3
alter vt3 dc = 0
alter @vt3[pwl] = [ 0 0 $&t_ramp $&ramp_level ]

tran 10n $&t_stop

* The clamp is read as the VDD current above that of the steady run, so
* its devices need no probe in the extracted netlist.
let clamp = 1e99
let clamp_current = -i(vvdd) + $steady_vdd
meas tran clamp find clamp_current at=$&t_clamp
if clamp = 1e99
  echo "supply_ramp.sp: no clamp current"
  quit 1
end

* peak during the ramp, for the log
let clamp_peak = 1e99
meas tran clamp_peak max clamp_current from=0 to=$&t_clamp
if clamp_peak = 1e99
  echo "supply_ramp.sp: no clamp peak"
  quit 1
end

let window_start = t_stop - t_window
let ramp_core = 1e99
meas tran ramp_core avg i(vvddc) from=$&window_start to=$&t_stop
if ramp_core = 1e99
  echo "supply_ramp.sp: no VDD_CORE current after the ramp"
  quit 1
end
let ramp_core = -ramp_core

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------

let clamp_ua = abs(clamp)*1e6
let clamp_peak_ma = clamp_peak*1e3
let core_error_pct = 100*abs(ramp_core/$steady_core - 1)
let core_ma = ramp_core*1e3
let steady_core_ma = $steady_core*1e3
echo "clamp_ua = $&clamp_ua"
echo "core_error_pct = $&core_error_pct"
echo "clamp_peak_ma = $&clamp_peak_ma"
echo "ramp_core_ma = $&core_ma"
echo "steady_core_ma = $&steady_core_ma"
.endc
.end
