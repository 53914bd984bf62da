unequal ports for the RF measures
* ----------------------------------------------------------------------------
* rf_band_two_port.sp : resistive two-port with a forward transconductance
* ----------------------------------------------------------------------------
* 100 ohm across port 1, 25 ohm across port 2, 200 ohm between them and
* 20 mS from port 1 into port 2. S11 differs from S22 and S21 from S12, so
* a swapped port shows, and every S-parameter is flat over the band.

vport1 in   0    dc 0 ac 1 portnum 1 z0 50
rin    in   0    100
rout   out  0    25
rfb    in   out  200
gfwd   out  0    in  0  20m
vport2 out  0    dc 0 ac 0 portnum 2 z0 50

.control
set rf_frequency = 2.44e9
set rf_band_low = 2.40e9
set rf_band_high = 2.48e9
sp lin 9 2.40e9 2.48e9
source benches/lib/rf_band.ngs
echo "two_port_s21_db = $rf_s21_db"
echo "two_port_s11_db = $rf_s11_max_db"
echo "two_port_s22_db = $rf_s22_db"
echo "two_port_s12_db = $rf_s12_db"
.endc
.end
