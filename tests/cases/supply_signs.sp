supply measures with a sourcing test pin and an idle core
* ----------------------------------------------------------------------------
* supply_signs.sp : ATEST sourcing current, then no core current
* ----------------------------------------------------------------------------
* First window (1 to 2 us): VDD_CORE 4.5 mA and ATEST sourcing 0.45 mA, so
* the sense ratio is -1. Second window (3 to 4 us): no core current, so the
* sense error has no reference and must be left unset.

.param vdd=1.8 vdd_core=1.8
.include benches/fixture.spice

* the fixture's RF_IN bond ends in 50 ohm
rbond rf_bond 0 50

* ideal loads
ivdd    vdd       0      dc 0 pwl(0 0.5m  2.2u 0.5m  2.3u 2u)
icore   vdd_core  0      dc 0 pwl(0 4.5m  2.2u 4.5m  2.3u 0)
iatest  0         atest  dc 0 pwl(0 0.45m 2.2u 0.45m 2.3u 0.3u)

.control
set num_threads=1
tran 1n 4u

set supply_start = 1u
set supply_stop = 2u
source benches/lib/supply.ngs
echo "sourcing_atest_ua = $supply_atest_ua"
echo "sourcing_atest_abs_ua = $supply_atest_abs_ua"
echo "sourcing_sense_pct = $supply_sense_pct"

set supply_start = 3u
set supply_stop = 4u
source benches/lib/supply.ngs
echo "idle_current_ua = $supply_current_ua"
echo "idle_atest_ua = $supply_atest_ua"
echo "idle_sense_set = $?supply_sense_pct"
.endc
.end
