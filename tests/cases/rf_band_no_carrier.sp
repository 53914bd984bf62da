band sweep without the carrier
* ----------------------------------------------------------------------------
* rf_band_no_carrier.sp : four points from 2.40 to 2.48 GHz miss 2.44 GHz
* ----------------------------------------------------------------------------

vport1 in    0    dc 0 ac 1 portnum 1 z0 50
lseries in   out  5n
vport2 out   0    dc 0 ac 0 portnum 2 z0 50

.control
sp lin 4 2.40e9 2.48e9
set rf_frequency = 2.44e9
set rf_band_low = 2.40e9
set rf_band_high = 2.48e9
source benches/lib/rf_band.ngs
echo "no_carrier_s21_db = $rf_s21_db"
echo "no_carrier_s11_db = $rf_s11_max_db"
echo "no_carrier_s22_db = $rf_s22_db"
echo "no_carrier_s12_db = $rf_s12_db"
.endc
.end
