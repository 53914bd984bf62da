noise figure of resistive pads
* ----------------------------------------------------------------------------
* rf_noise_pad.sp : matched 6.02 dB and 3.01 dB T pads
* ----------------------------------------------------------------------------
* At 16.85 C every resistor is at 290 K, so NF equals the loss. At 85 C
* with the source held at 290 K, F = 1 + (L - 1) 358.15/290. The load is
* noiseless, as the noise figure of a two-port leaves out its load.

.temp 16.85
vsource  source  0     dc 0 ac 1
rsource  source  in    50
rarm1    in      mid   16.666666667
rshunt   mid     0     66.666666667
rarm2    mid     out   16.666666667
rload    out     0     50    noisy=0

.control
set rf_noise_output = "v(out)"
set rf_noise_input = vsource
set rf_noise_resistor = rsource
set rf_noise_resistance = 50
set rf_frequency = 2.44e9
source benches/lib/rf_noise.ngs
echo "pad6_nf_db = $rf_nf_db"

option temp=85
source benches/lib/rf_noise.ngs
echo "pad6_hot_nf_db = $rf_nf_db"

option temp=16.85
alter rarm1 = 8.5786437627
alter rarm2 = 8.5786437627
alter rshunt = 141.42135624
source benches/lib/rf_noise.ngs
echo "pad3_nf_db = $rf_nf_db"
.endc
.end
