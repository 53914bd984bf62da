noise figure after a failed noise run
* ----------------------------------------------------------------------------
* rf_noise_stale.sp : a second call names a source that does not exist
* ----------------------------------------------------------------------------
* The first call is good. The second run fails, and the spectra of the
* first must not come out as its figure.

.temp 27
vsource  source  0     dc 0 ac 1
rsource  source  out   50
rload    out     0     50    noisy=0

.control
set rf_noise_output = "v(out)"
set rf_noise_input = vsource
set rf_noise_resistor = rsource
set rf_noise_resistance = 50
set rf_frequency = 2.44e9
source benches/lib/rf_noise.ngs
echo "first_nf_db = $rf_nf_db"

set rf_noise_input = vmissing
source benches/lib/rf_noise.ngs
echo "stale_nf_db = $rf_nf_db"
.endc
.end
