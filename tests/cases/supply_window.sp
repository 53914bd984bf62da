supply measures on a window given by the test
* ----------------------------------------------------------------------------
* supply_window.sp : constant loads, window lines filled in by the test
* ----------------------------------------------------------------------------
* VDD draws 1 mA and VDD_CORE 2 mA for the whole 4 us transient, so a valid
* window gives 3000 uA and any other must stop the run.

.param vdd=1.8 vdd_core=1.8
.include benches/fixture.spice

* the fixture's RF_IN bond ends in 50 ohm
rbond rf_bond 0 50

ivdd    vdd       0  1m
icore   vdd_core  0  2m
iatest  atest     0  1u

.control
set num_threads=1
tran 1n 4u
@WINDOW@
source benches/lib/supply.ngs
echo "window_current_ua = $supply_current_ua"
.endc
.end
