noise figure curve of the trimmed macro for the datasheet
* ----------------------------------------------------------------------------
* curves_noise.sp : noise figure from 1.5 to 3.5 GHz, source at 290 K
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/fixture.spice

* normal mode
vpd  pd_source 0 dc 0
rpd  pd_source pd 50
vtm  tm_source 0 dc 0
rtm  tm_source tm 50

* 50 ohm source through the off-chip gate coil, noiseless load
vrf      rf_source  0         dc 0 ac 1
rsource  rf_source  rf_board  50
xlg      rf_board   rf_bond   coil_gate
rload    rf_out     0         50 noisy=0

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd vdd_core vss
+ vss_rf lna_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source benches/lib/trim.ngs

set rf_noise_output = "v(rf_out)"
set rf_noise_input = vrf
set rf_noise_resistor = rsource
set rf_noise_resistance = 50

* ----------------------------------------------------------------------------
* Carrier, as the noise bench takes it
* ----------------------------------------------------------------------------

set rf_frequency = 2.44e9
source benches/lib/rf_noise.ngs
echo "nf_db = $rf_nf_db"

* ----------------------------------------------------------------------------
* 20 MHz steps
* ----------------------------------------------------------------------------
* The noise script solves one frequency at a time, so the curve is built in
* a plot of its own, which is made current again after every point.

setplot new
set curves_plot = $curplot
let frequency = vector(101)*20e6 + 1.5e9
let nf_db = vector(101)
setscale frequency
let point = 0
while point < 101
  setplot $curves_plot
  let point_frequency = frequency[point]
  set rf_frequency = "$&point_frequency"
  source benches/lib/rf_noise.ngs
  setplot $curves_plot
  let nf_db[point] = $rf_nf_db
  let point = point + 1
end
wrdata nf_curve.txt nf_db
.endc
.end
