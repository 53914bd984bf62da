rf_pad_leak bench: supply leakage of the pad protection and idle clamp
* ----------------------------------------------------------------------------
* rf_pad_leak.sp : supply leakage of the pad protection and idle clamp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, package and pins
* ----------------------------------------------------------------------------
* Bonds and board resistance as in the macro's fixture. The supplies start
* at their DC value, so the clamp begins idle with its trigger at VDD.

vvdd     vdd_source    0          {vdd}
rvdd     vdd_source    vdd_board  0.2
lvdd     vdd_board     vdd        1n
vvddc    vddc_source   0          {vdd_core}
rvddc    vddc_source   vddc_board 0.2
lvddc    vddc_board    vdd_core   1n

lvss     vss           vss_pkg    0.3n
rvss     vss_pkg       0          0.05
lvss_rf  vss_rf        0          0.3n

rrf_in   rf_in         0          50
vgate    gate_source   0          0.8
rgate    gate_source   gate       40k

xpad rf_in gate vdd vdd_core vss vss_rf rf_pad

* Gear avoids the trapezoidal ringing that would sit on a sub-uA average.
.option method=gear

.control
set num_threads=1
save i(vvdd) i(vvddc)
tran 10n 20u

let leakage = -i(vvdd) - i(vvddc)
let leakage_avg = 1e99
meas tran leakage_avg avg leakage from=19u to=20u
if leakage_avg = 1e99
  echo "rf_pad_leak.sp: leakage measure failed"
  quit 1
end
let leakage_ua = leakage_avg*1e6
echo "leakage_ua = $&leakage_ua"
.endc
.end
