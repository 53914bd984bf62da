S-parameter bench: gain, input match and stability of the trimmed macro
* ----------------------------------------------------------------------------
* sp.sp : S-parameters across the band, mu from 0.1 to 30 GHz
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/fixture.spice

* normal mode
vpd  pd_source 0 dc 0
rpd  pd_source pd 50
vtm  tm_source 0 dc 0
rtm  tm_source tm 50

* 50 ohm ports, the input through the off-chip gate coil
vport1  rf_board  0      dc 0 ac 1 portnum 1 z0 50
xlg     rf_board  rf_bond  coil_gate
vport2  rf_out    0      dc 0 ac 0 portnum 2 z0 50

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd vdd_core vss
+ vss_rf lna_top

.control
set num_threads=1
source benches/lib/trim.ngs

* ----------------------------------------------------------------------------
* Band, 10 MHz steps
* ----------------------------------------------------------------------------

set rf_frequency = 2.44e9
set rf_band_low = 2.40e9
set rf_band_high = 2.48e9
sp lin 9 2.40e9 2.48e9
source benches/lib/rf_band.ngs
echo "s21_db = $rf_s21_db"
echo "s11_max_db = $rf_s11_max_db"
echo "s22_db = $rf_s22_db"
echo "s12_db = $rf_s12_db"

* ----------------------------------------------------------------------------
* Stability, 100 MHz steps
* ----------------------------------------------------------------------------

set rf_mu_low = 0.1e9
set rf_mu_high = 30e9
sp lin 300 0.1e9 30e9
source benches/lib/rf_mu.ngs
echo "mu_min = $rf_mu_min"
.endc
.end
