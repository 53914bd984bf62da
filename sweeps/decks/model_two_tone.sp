model two-tone records: 2.44 and 2.45 GHz at several input powers
* ----------------------------------------------------------------------------
* model_two_tone.sp : two tones into one model card, waveforms for a DFT
* ----------------------------------------------------------------------------
* Template of sweeps/model_records.tcl. The header and cells are those of
* the model bench's run at the corner, so the deck takes its temperature,
* supplies and gate coil from there.

.control
pre_osdi @OSDI@
.endc

.include @HEADER@
.include @CELLS@
.include @CARD@

* ----------------------------------------------------------------------------
* Window
* ----------------------------------------------------------------------------
* Every tone and product lies on a 10 MHz grid, so a window of whole
* 100 ns holds whole cycles of each of them. The run takes fixed 1 ps
* steps, which linearize resamples every 20 ps from 1 ns before the window.
* Steps of equal length put every sample at the same fraction of a step,
* so the interpolation adds no tone of its own. Steps cut by the error
* control would raise the floor of the spectrum to about 100 dB below the
* tones (seen with 5 ps steps), so the deck prints how far they stray.

.param t_settle = 100n
.param t_window = 1u
.param t_sample = 20p
.param t_max    = 1p
.csparam t_settle = {t_settle}
.csparam t_save   = {t_settle - 1n}
.csparam t_stop   = {t_settle + t_window}
.csparam t_sample = {t_sample}
.csparam t_max    = {t_max}

vdd_model       vdd_model   0  {vdd}
vdd_core_model  vddc_model  0  {vdd_core}

* ----------------------------------------------------------------------------
* One model at each power per tone
* ----------------------------------------------------------------------------
* Two sine sources in series make the open-circuit source voltage, whose
* amplitude gives the available power of each tone into 50 ohm.

.subckt two_tone_stage rf_out vdd vdd_core level=-30
.param amplitude = {sqrt(0.4*pow(10, level/10))}
vlow     rf_tone    0         dc 0 sin(0 {amplitude} 2.44e9)
vhigh    rf_source  rf_tone   dc 0 sin(0 {amplitude} 2.45e9)
rsource  rf_source  rf_board  50
xlg      rf_board   rf_bond   coil_gate
lbond    rf_bond    rf_in     1n
cpad     rf_in      0         {model_c_pad}
nmodel   rf_in      rf_out    vdd  vdd_core  0  lna_model
rload    rf_out     0         50
.ends two_tone_stage

@STAGES@

.control
set num_threads=1
option reltol=1e-4
save @OUTPUTS@
tran $&t_sample $&t_stop $&t_save $&t_max

* every step but the last, which ends on t_stop
let last = length(time) - 2
let before = last - 1
let later = time[1,last]
let earlier = time[0,before]
let stray = vecmax(abs(later - earlier - $&t_max))/$&t_max
echo "step_stray = $&stray"
echo "window_start = $&t_settle"
echo "window_stop = $&t_stop"
echo "sample_step = $&t_sample"
linearize @OUTPUTS@
set wr_singlescale
set wr_vecnames
wrdata @DATA@.two_tone.dat @OUTPUTS@
let samples = length(time)
echo "samples = $&samples"
echo "deck_end = 1"
.endc
.end
