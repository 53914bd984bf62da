S-parameters read from an AC plot
* ----------------------------------------------------------------------------
* rf_band_not_sp.sp : an ac sweep over the band holds no s_i_j
* ----------------------------------------------------------------------------

vport1 in   0    dc 0 ac 1 portnum 1 z0 50
rarm   in   out  100
vport2 out  0    dc 0 ac 0 portnum 2 z0 50

.control
set rf_frequency = 2.44e9
set rf_band_low = 2.40e9
set rf_band_high = 2.48e9
ac lin 9 2.40e9 2.48e9
source benches/lib/rf_band.ngs
echo "ac_s21_db = $rf_s21_db"
echo "ac_s22_db = $rf_s22_db"
echo "ac_s12_db = $rf_s12_db"
.endc
.end
