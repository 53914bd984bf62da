supply measures without an ATEST source
* ----------------------------------------------------------------------------
* supply_missing.sp : no vatest, so the ATEST measure must stop the run
* ----------------------------------------------------------------------------

vvdd   vdd       0  1.8
vvddc  vdd_core  0  1.8
rvdd   vdd       0  1k
rvddc  vdd_core  0  1k
ratest atest     0  1k

.control
set num_threads=1
tran 1n 2u
set supply_start = 1u
set supply_stop = 2u
source benches/lib/supply.ngs
echo "missing_power_mw = $supply_power_mw"
echo "missing_atest_ua = $supply_atest_ua"
.endc
.end
