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
* Eight zaps at each level
* ----------------------------------------------------------------------------
* Each zap starts from a new plot, so that a transient that fails leaves no
* vectors behind and the first calculation below stops the run.

let zap_level = zap_rated
set rated = "$&zap_level"
let zap_level = zap_goal
set goal = "$&zap_level"

foreach volts $rated $goal
  set oxide_worst = -1
  set gate_worst = -1
  set junction_worst = -1e99
  foreach pin vss vss_rf vdd vdd_core
    alter rtie_$pin = 1m
    foreach level $volts -$volts
      if $level > 0
        set polarity = pos
      else
        set polarity = neg
      end
      alter @vzap[pwl] = [ 0 0 $&t_rise $level ]

      destroy all
      save v(rf_in) v(vdd) v(vdd_core) v(vss) v(vss_rf) v(xlna.xmacro.gate)
      save v(xlna.xmacro.src) v(xlna.xmacro.xcore.cascode) v(xlna.xmacro.vcas)
      save v(xlna.xmacro.drn) v(xlna.xmacro.xpad.clamp_gate) i(vzap)
      tran 0.1n $&t_stop 0 $&t_step

      let zap_end = 0
      let zap_end = time[length(time) - 1]
      if zap_end < t_stop*0.999
        echo "hbm.sp: $polarity $volts V zap against $pin ended early"
        quit 1
      end

      * oxides: M1 first, then M2, the devices of rf_pad on the gate, the
      * pad, VSS_RF and VDD_CORE, the clamp, and the supplies
      let oxide = vector(16)*0 - 1
      let oxide[0]  = vecmax(abs(v(xlna.xmacro.gate) - v(xlna.xmacro.src)))
      let oxide[1]  = vecmax(abs(v(xlna.xmacro.gate) - v(xlna.xmacro.xcore.cascode)))
      let oxide[2]  = vecmax(abs(v(xlna.xmacro.gate) - v(vss)))
      let oxide[3]  = vecmax(abs(v(xlna.xmacro.vcas) - v(xlna.xmacro.drn)))
      let oxide[4]  = vecmax(abs(v(xlna.xmacro.vcas) - v(xlna.xmacro.xcore.cascode)))
      let oxide[5]  = vecmax(abs(v(vdd) - v(xlna.xmacro.gate)))
      let oxide[6]  = vecmax(abs(v(xlna.xmacro.xpad.clamp_gate) - v(vss)))
      let oxide[7]  = vecmax(abs(v(xlna.xmacro.xpad.clamp_gate) - v(vdd)))
      let oxide[8]  = vecmax(abs(v(vdd) - v(vss)))
      let oxide[9]  = vecmax(abs(v(vdd_core) - v(vss)))
      let oxide[10] = vecmax(abs(v(vdd_core) - v(vss_rf)))
      let oxide[11] = vecmax(abs(v(xlna.xmacro.vcas) - v(vss)))
      let oxide[12] = vecmax(abs(v(vdd) - v(vdd_core)))
      let oxide[13] = vecmax(abs(v(vdd) - v(rf_in)))
      let oxide[14] = vecmax(abs(v(rf_in) - v(vss)))
      let oxide[15] = vecmax(abs(v(vss_rf) - v(vss)))
      if vecmin(oxide) < 0
        echo "hbm.sp: an oxide voltage of the $polarity $volts V zap against $pin is missing"
        quit 1
      end

      * reverse junctions: the drains of rf_pad both ways where a pair
      * stands, the clamp drain and the M2 drain
      let junction = vector(11)*0 - 1e99
      let junction[0] = vecmax(v(vdd) - v(rf_in))
      let junction[1] = vecmax(v(rf_in) - v(vss))
      let junction[2] = vecmax(v(vdd) - v(xlna.xmacro.gate))
      let junction[3] = vecmax(v(xlna.xmacro.gate) - v(vss))
      let junction[4] = vecmax(v(vss_rf) - v(vss))
      let junction[5] = vecmax(v(vss) - v(vss_rf))
      let junction[6] = vecmax(v(vdd) - v(vdd_core))
      let junction[7] = vecmax(v(vdd_core) - v(vss))
      let junction[8] = vecmax(v(vdd) - v(vss))
      let junction[9] = vecmax(v(xlna.xmacro.drn) - v(vss))
      let junction[10] = vecmax(v(vdd_core) - v(vdd))
      if vecmin(junction) < -1e98
        echo "hbm.sp: a junction voltage of the $polarity $volts V zap against $pin is missing"
        quit 1
      end

      let zap_oxide = vecmax(oxide)
      let zap_gate = vecmax(oxide[0,2])
      let zap_junction = vecmax(junction)
      echo "zap $volts $polarity $pin: oxide $&zap_oxide V, M1 gate $&zap_gate V, junction $&zap_junction V"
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

  * worst of the eight
  if $volts = $rated
    echo "oxide_max_v = $oxide_worst"
    echo "gate_oxide_max_v = $gate_worst"
    echo "junction_max_v = $junction_worst"
  else
    echo "oxide_goal_v = $oxide_worst"
    echo "gate_oxide_goal_v = $gate_worst"
    echo "junction_goal_v = $junction_worst"
  end
end
.endc
.end
