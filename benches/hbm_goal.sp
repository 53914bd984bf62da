hbm goal bench: the -2 kV HBM zap on RF_IN against VSS_RF
* ----------------------------------------------------------------------------
* hbm_goal.sp : the -2 kV HBM zap on RF_IN against VSS_RF
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/hbm_tester.spice

* ----------------------------------------------------------------------------
* Zap
* ----------------------------------------------------------------------------
* A negative zap against VSS_RF pulls the gate down through Cin while the
* M1 source sits on the return, so it is the one that the gate's pull-down
* device must hold. The seven other zaps at the goal were run once outside
* CI, and their figures are recorded with the protection's.

.param zap_goal = 2000
.csparam zap_goal = {zap_goal}

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd vdd_core vss
+ vss_rf lna_top

.control
set num_threads=1

let zap_level = zap_goal
set volts = "$&zap_level"
let zap_level = -zap_goal
set level = "$&zap_level"
set pin = vss_rf
set polarity = neg
alter rtie_vss_rf = 1m
source benches/lib/hbm_zap.ngs
echo "gate_oxide_goal_v = $&zap_gate"
echo "junction_goal_v = $&zap_junction"
.endc
.end
