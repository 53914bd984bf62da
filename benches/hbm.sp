hbm bench: HBM zaps on RF_IN of the unpowered macro
* ----------------------------------------------------------------------------
* hbm.sp : HBM zaps on RF_IN of the unpowered macro
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/hbm_tester.spice

* rated level
.param zap_rated = 1000
.csparam zap_rated = {zap_rated}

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
.endc
.end
