supply measures on ideal loads with known currents
* ----------------------------------------------------------------------------
* supply_known.sp : known supply, core and test-pin currents in two windows
* ----------------------------------------------------------------------------
* Normal window (1 to 2 us): VDD 1.2 mA, VDD_CORE 4.5 mA with a 0.1 mA, 10 MHz
* ripple, ATEST sinking 0.54 mA. Power-down window (3 to 4 us): VDD 3 uA,
* VDD_CORE 1 uA, ATEST 0.2 uA. VDD is below VDD_CORE in the first window and
* above it in the second.

.param vdd=1.8 vdd_core=1.8
.include benches/fixture.spice

* the fixture's RF_IN bond ends in 50 ohm
rbond rf_bond 0 50

* ideal loads
ivdd    vdd       0  dc 0 pwl(0 1.2m  2.2u 1.2m  2.3u 3u)
icore   vdd_core  0  dc 0 pwl(0 4.5m  2.2u 4.5m  2.3u 1u)
iripple vdd_core  0  dc 0 sin(0 0.1m 10meg)
iatest  atest     0  dc 0 pwl(0 0.54m 2.2u 0.54m 2.3u 0.2u)

.control
set num_threads=1
tran 1n 4u

set supply_start = 1u
set supply_stop = 2u
source benches/lib/supply.ngs
echo "normal_power_mw = $supply_power_mw"
echo "normal_current_ua = $supply_current_ua"
echo "normal_core_ma = $supply_core_ma"
echo "normal_atest_ua = $supply_atest_ua"
echo "normal_atest_abs_ua = $supply_atest_abs_ua"
echo "normal_sense_pct = $supply_sense_pct"

set supply_start = 3u
set supply_stop = 4u
source benches/lib/supply.ngs
echo "pd_power_mw = $supply_power_mw"
echo "pd_current_ua = $supply_current_ua"
echo "pd_core_ma = $supply_core_ma"
echo "pd_atest_ua = $supply_atest_ua"
echo "pd_atest_abs_ua = $supply_atest_abs_ua"
echo "pd_sense_pct = $supply_sense_pct"
.endc
.end
