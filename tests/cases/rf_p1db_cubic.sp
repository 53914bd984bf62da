1 dB compression of a cubic stage
* ----------------------------------------------------------------------------
* rf_p1db_cubic.sp : vout = vin - 4 vin^3 behind a matched 50 ohm input
* ----------------------------------------------------------------------------
* The fundamental of vin - a3 vin^3 falls 1 dB at a vin amplitude x with
* x^2 = (4/3)(1 - 10^(-1/20))/a3, which makes the available power at the
* point -4.407 dBm. The small-signal gain is 0 dB, and the table starts
* at -40 dBm, where the stage is 0.0003 dB into compression.

.param pin_first = -40  pin_step = 1  step_cycles = 16  settle_cycles = 6
.csparam rf_pin_first = {pin_first}
.csparam rf_pin_step = {pin_step}
.csparam rf_step_cycles = {step_cycles}
.csparam rf_settle_cycles = {settle_cycles}

blevel  level   0    v = pin_first + pin_step*floor(time*2.44e9/step_cycles)
bsource source  0    v = sqrt(0.4*pow(10, v(level)/10))*sin(2*pi*2.44e9*time)
rsource source  in   50
rinput  in      0    50
bstage  out     0    v = v(in) - 4*v(in)*v(in)*v(in)
rload   out     0    50

.control
tran 5p 270n 0 5p
set rf_output = "v(out)"
set rf_load = 50
set rf_frequency = 2.44e9
set rf_step_count = 41
set rf_pin_first = "$&rf_pin_first"
set rf_pin_step = "$&rf_pin_step"
set rf_step_cycles = "$&rf_step_cycles"
set rf_settle_cycles = "$&rf_settle_cycles"
source benches/lib/rf_steps.ngs
let first_gain = rf_gain[0]
echo "cubic_gain_db = $&first_gain"
source benches/lib/rf_p1db.ngs
echo "cubic_ip1db_dbm = $rf_ip1db_dbm"
echo "cubic_step = $rf_p1db_step"
.endc
.end
