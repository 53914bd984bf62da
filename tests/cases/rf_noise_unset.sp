noise figure without its inputs
* ----------------------------------------------------------------------------
* rf_noise_unset.sp : rf_noise.ngs called with no source resistor named
* ----------------------------------------------------------------------------

.temp 27
vsource  source  0     dc 0 ac 1
rsource  source  out   50
rload    out     0     50    noisy=0

.control
set rf_noise_output = "v(out)"
set rf_noise_input = vsource
set rf_noise_resistance = 50
set rf_frequency = 2.44e9
source benches/lib/rf_noise.ngs
echo "unset_nf_db = $rf_nf_db"
.endc
.end
