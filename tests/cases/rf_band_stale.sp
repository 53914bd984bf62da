S-parameters after a failed sweep
* ----------------------------------------------------------------------------
* rf_band_stale.sp : the second sp run fails and leaves the first plot
* ----------------------------------------------------------------------------
* The first call is good. ngspice refuses the second sweep, which starts at
* 0 Hz on a log scale, and keeps the first plot current. Its figures must
* not come out again.

vport1 in   0    dc 0 ac 1 portnum 1 z0 50
rarm   in   out  100
rshunt out  0    50
vport2 out  0    dc 0 ac 0 portnum 2 z0 50

.control
set rf_frequency = 2.44e9
set rf_band_low = 2.40e9
set rf_band_high = 2.48e9
sp lin 9 2.40e9 2.48e9
source benches/lib/rf_band.ngs
echo "first_s22_db = $rf_s22_db"
echo "first_s12_db = $rf_s12_db"

sp dec 10 0 2.48e9
source benches/lib/rf_band.ngs
echo "stale_s21_db = $rf_s21_db"
echo "stale_s22_db = $rf_s22_db"
echo "stale_s12_db = $rf_s12_db"
.endc
.end
