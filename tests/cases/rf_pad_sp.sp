matched 6 dB pad for the RF measures
* ----------------------------------------------------------------------------
* rf_pad_sp.sp : S21, S11 and mu of a 6.02 dB T pad
* ----------------------------------------------------------------------------
* The arms are 50/3 ohm and the shunt 200/3 ohm, so S21 = S12 = 1/2 and
* S11 = S22 = 0, which makes mu = 1/|S12 S21| = 4.

vport1 in    0    dc 0 ac 1 portnum 1 z0 50
rarm1  in    mid  16.666666667
rshunt mid   0    66.666666667
rarm2  mid   out  16.666666667
vport2 out   0    dc 0 ac 0 portnum 2 z0 50

.control
sp lin 9 2.40e9 2.48e9
set rf_frequency = 2.44e9
set rf_band_low = 2.40e9
set rf_band_high = 2.48e9
source benches/lib/rf_band.ngs
echo "pad_s21_db = $rf_s21_db"
echo "pad_s11_db = $rf_s11_max_db"

sp lin 24 0.5e9 12e9
set rf_mu_low = 0.5e9
set rf_mu_high = 12e9
source benches/lib/rf_mu.ngs
echo "pad_mu = $rf_mu_min"
.endc
.end
