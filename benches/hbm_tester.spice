* ----------------------------------------------------------------------------
* hbm_tester.spice : HBM tester, package and floating pins
* ----------------------------------------------------------------------------
* Decks add the macro instance and set the zap in their control section
* through benches/lib/hbm_zap.ngs.

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------
* The charged 100 pF and its relay are drawn as an uncharged 100 pF in series
* with a source that ramps to the zap voltage in 5 ns, which is the same
* network. The current then rises in about 4 ns (10 to 90%) to 1.31 A at
* 2 kV, closer to the 1.33 A budget than the 1.15 A that a 7.5 uH series
* coil would leave.

.param t_rise = 5n
.param t_stop = 200n
.param t_step = 0.5n
.csparam t_rise = {t_rise}
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}

* hbm_zap.ngs sets the end of the ramp before each zap
vzap   zap_drive  0          dc 0 pwl(0 0 {t_rise} 1)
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
