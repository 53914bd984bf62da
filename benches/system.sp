system bench: whole macro woken from power-down, test mode toggled
* ----------------------------------------------------------------------------
* system.sp : whole macro from power-down to RF gain
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/fixture.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

.param t_wake   = 0.2u
.param t_tm_on  = 2.2u
.param t_tm_off = 2.7u
.param t_rf     = 3.2u
.param t_stop   = 3.222u
.param rf_emf   = 6.325m
.csparam t_wake   = {t_wake}
.csparam t_tm_on  = {t_tm_on}
.csparam t_tm_off = {t_tm_off}
.csparam t_rf     = {t_rf}
.csparam rf_emf   = {rf_emf}
.csparam t_stop   = {t_stop}

* control pins, 1 ns edges
vpd  pd_source 0 dc 0 pwl(0 1.8 {t_wake} 1.8 {t_wake + 1n} 0)
rpd  pd_source pd 50
vtm  tm_source 0 dc 0 pwl(0 0 {t_tm_on} 0 {t_tm_on + 1n} 1.8 {t_tm_off} 1.8
+ {t_tm_off + 1n} 0)
rtm  tm_source tm 50

* RF source, -40 dBm available, and 50 ohm load
vrf      rf_source 0 dc 0 sin(0 {rf_emf} 2.44g {t_rf})
rsource  rf_source rf_board 50
xlg      rf_board  rf_bond coil_gate
rload    rf_out    0 50

* Forces time points in the RF window only, so the microseconds of wake-up
* before it are taken in long steps. After each breakpoint ngspice restarts
* at a tenth of the gap and doubles, so a 20 ps grid puts the points 2, 4, 8
* and 6 ps apart, where a 10 ps grid gave 1 to 4 ps.
vgrid  grid 0 pwl(0 0 20p 1 40p 0 r=0 td={t_rf})
rgrid  grid 0 1k

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd vdd_core vss
+ vss_rf lna_top

.control
set num_threads=1
source benches/lib/trim.ngs
option klu
save v(rf_out) v(xlna.xmacro.vcas) i(vvddc) v(pd) v(tm)
tran 1n $&t_stop

* ----------------------------------------------------------------------------
* Wake-up
* ----------------------------------------------------------------------------

let core_ma = -i(vvddc)*1000
let settled_from = t_tm_on - 100n
meas tran core_settled avg core_ma from=$&settled_from to=$&t_tm_on
let wake_level = 0.9*core_settled
meas tran wake_at when core_ma=$&wake_level rise=1 from=$&t_wake
let wake_us = (wake_at - t_wake)*1e6
echo "core_ma = $&core_settled"
echo "wake_us = $&wake_us"

* ----------------------------------------------------------------------------
* VCAS disturbance at the TM edges
* ----------------------------------------------------------------------------

let vcas_before = t_tm_on - 10n
meas tran vcas_rest find v(xlna.xmacro.vcas) at=$&vcas_before
let edge_end = t_tm_on + 300n
meas tran vcas_on_high max v(xlna.xmacro.vcas) from=$&t_tm_on to=$&edge_end
meas tran vcas_on_low min v(xlna.xmacro.vcas) from=$&t_tm_on to=$&edge_end
let edge_end = t_tm_off + 300n
meas tran vcas_off_high max v(xlna.xmacro.vcas) from=$&t_tm_off to=$&edge_end
meas tran vcas_off_low min v(xlna.xmacro.vcas) from=$&t_tm_off to=$&edge_end
let vcas_step = max(max(vcas_on_high, vcas_off_high) - vcas_rest, vcas_rest - min(vcas_on_low, vcas_off_low))
let vcas_step_mv = vcas_step*1000
echo "vcas_step_mv = $&vcas_step_mv"

* ----------------------------------------------------------------------------
* Transducer gain at 2.44 GHz
* ----------------------------------------------------------------------------
* The window opens 10 ns after the tone starts, about ten time constants
* of the input network.

set tone_signal = "v(rf_out)"
set tone_frequency = 2.44g
let tone_from = t_rf + 10n
set tone_start = "$&tone_from"
set tone_cycles = 20
source benches/lib/tone.ngs
let gain_db = 20*log10(2*$tone_amplitude/rf_emf)
echo "gain_db = $&gain_db"
.endc
.end
