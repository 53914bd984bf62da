hbm bench: HBM zaps on RF_IN of the unpowered macro
* ----------------------------------------------------------------------------
* hbm.sp : HBM zaps on RF_IN of the unpowered macro
* ----------------------------------------------------------------------------

.include spice/lna_top.spice

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------
* The charged 100 pF and its relay are drawn as an uncharged 100 pF in series
* with a source that ramps to the zap voltage in 5 ns, which is the same
* network. The current then rises in about 4 ns (10 to 90%) to 1.31 A at
* 2 kV, closer to the 1.33 A budget than the 1.15 A that a 7.5 uH series
* coil would leave.

* rated level, and the 2 kV goal
.param zap_rated = 1000
.param zap_goal  = 2000
.param t_rise = 5n
.param t_stop = 200n
.param t_step = 0.5n
.csparam zap_rated = {zap_rated}
.csparam zap_goal  = {zap_goal}
.csparam t_rise = {t_rise}
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}

vzap   zap_drive  0          dc 0 pwl(0 0 {t_rise} {zap_rated})
chbm   zap_drive  zap_cap    100p
rhbm   zap_cap    rf_pin     1.5k

* ----------------------------------------------------------------------------
* Package and return
* ----------------------------------------------------------------------------
* Every supply and ground pin has its package model to a tie resistor. The
* tie of the return pin is set to 1 mohm for its zaps, and the others stay
* at 1 Gohm, which only keeps the floating pins out of a singular matrix.
* Each pin also sees 1 pF of socket and board to the tester's ground. Without
* it the floating macro has no capacitance to ground, and the transient
* stopped on a time step too small within 6 ns of the zap.

lpkg_rf      rf_pin      rf_in       1n
lpkg_vss     vss         vss_pkg     0.3n
rpkg_vss     vss_pkg     vss_tie     0.05
rtie_vss     vss_tie     0           1G
lpkg_vss_rf  vss_rf      rf_pkg      0.3n
rpkg_vss_rf  rf_pkg      vss_rf_tie  0.05
rtie_vss_rf  vss_rf_tie  0           1G
lpkg_vdd     vdd         vdd_tie     1n
rtie_vdd     vdd_tie     0           1G
lpkg_vddc    vdd_core    vdd_core_tie 1n
rtie_vdd_core vdd_core_tie 0         1G

csock_rf     rf_pin        0  1p
csock_vss    vss_tie       0  1p
csock_vss_rf vss_rf_tie    0  1p
csock_vdd    vdd_tie       0  1p
csock_vddc   vdd_core_tie  0  1p

* floating signal pins, 1 Gohm each for the same reason
rfloat_out   rf_out  0  1G
rfloat_atest atest   0  1G
rfloat_vref  vref    0  1G
rfloat_pd    pd      0  1G
rfloat_tm    tm      0  1G
rfloat_t0    trim0   0  1G
rfloat_t1    trim1   0  1G
rfloat_t2    trim2   0  1G
rfloat_t3    trim3   0  1G

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd vdd_core vss
+ vss_rf lna_top

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Eight zaps at the rated level
* ----------------------------------------------------------------------------

let zap_level = zap_rated
set rated = "$&zap_level"
set oxide_worst = -1
set gate_worst = -1
set junction_worst = -1e99
foreach pin vss vss_rf vdd vdd_core
  alter rtie_$pin = 1m
  foreach level $rated -$rated
    set volts = $rated
    if $level > 0
      set polarity = pos
    else
      set polarity = neg
    end
    source benches/lib/hbm_zap.ngs
    if zap_oxide > $oxide_worst
      set oxide_worst = "$&zap_oxide"
    end
    if zap_gate > $gate_worst
      set gate_worst = "$&zap_gate"
    end
    if zap_junction > $junction_worst
      set junction_worst = "$&zap_junction"
    end
  end
  alter rtie_$pin = 1G
end
echo "oxide_max_v = $oxide_worst"
echo "gate_oxide_max_v = $gate_worst"
echo "junction_max_v = $junction_worst"

* ----------------------------------------------------------------------------
* One zap at the goal
* ----------------------------------------------------------------------------
* A negative zap against VSS_RF pulls the gate down through Cin while the
* M1 source sits on the return, so it is the one that the gate's pull-down
* device must hold. The seven others were run once outside CI, and their
* figures are recorded with the protection's.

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
