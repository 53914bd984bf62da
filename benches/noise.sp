noise bench: noise figure of the trimmed macro at 2.44 GHz
* ----------------------------------------------------------------------------
* noise.sp : noise figure with the source resistor at 290 K
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/fixture.spice

* normal mode
vpd  pd_source 0 dc 0
rpd  pd_source pd 50
vtm  tm_source 0 dc 0
rtm  tm_source tm 50

* 50 ohm source through the off-chip gate coil. The load is noiseless,
* because the noise figure of a two-port leaves out its load.
vrf      rf_source  0         dc 0 ac 1
rsource  rf_source  rf_board  50
xlg      rf_board   rf_bond     coil_gate
rload    rf_out     0         50 noisy=0

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd vdd_core vss
+ vss_rf lna_top

.control
set num_threads=1
source benches/lib/trim.ngs

set rf_noise_output = "v(rf_out)"
set rf_noise_input = vrf
set rf_noise_resistor = rsource
set rf_noise_resistance = 50
set rf_frequency = 2.44e9
source benches/lib/rf_noise.ngs
echo "nf_db = $rf_nf_db"
.endc
.end
