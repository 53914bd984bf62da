S-parameter curves of the trimmed macro for the datasheet
* ----------------------------------------------------------------------------
* curves_sp.sp : S11, S21, S22 and S12 from 1.5 to 3.5 GHz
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
set wr_singlescale
set wr_vecnames
source benches/lib/trim.ngs

* ----------------------------------------------------------------------------
* 10 MHz steps, carrier and band edges on the grid
* ----------------------------------------------------------------------------

set rf_frequency = 2.44e9
set rf_band_low = 2.40e9
set rf_band_high = 2.48e9
sp lin 201 1.5e9 3.5e9
source benches/lib/rf_band.ngs
echo "s21_db = $rf_s21_db"
echo "s11_max_db = $rf_s11_max_db"
echo "s22_db = $rf_s22_db"
echo "s12_db = $rf_s12_db"

* ----------------------------------------------------------------------------
* Curves
* ----------------------------------------------------------------------------

let s11_db = db(mag(s_1_1) + 1e-12)
let s21_db = db(mag(s_2_1) + 1e-12)
let s22_db = db(mag(s_2_2) + 1e-12)
let s12_db = db(mag(s_1_2) + 1e-12)
wrdata sp_curves.txt s11_db s21_db s22_db s12_db
.endc
.end
