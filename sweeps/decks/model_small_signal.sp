model small-signal records: S21, S11 and NF against frequency
* ----------------------------------------------------------------------------
* model_small_signal.sp : S-parameters and noise figure of one model card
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

vdd_model       vdd_model   0  {vdd}
vdd_core_model  vddc_model  0  {vdd_core}

* ----------------------------------------------------------------------------
* Model between 50 ohm ports
* ----------------------------------------------------------------------------

vport1   rf_board_sp  0          dc 0 ac 1 portnum 1 z0 50
xlg_sp   rf_board_sp  rf_bond_sp coil_gate
lbond_sp rf_bond_sp   rf_in_sp   1n
cpad_sp  rf_in_sp     0          {model_c_pad}
nsp      rf_in_sp     rf_out_sp  vdd_model  vddc_model  0  lna_model
vport2   rf_out_sp    0          dc 0 ac 0 portnum 2 z0 50

* ----------------------------------------------------------------------------
* Model behind a 50 ohm source for the noise figure
* ----------------------------------------------------------------------------
* The load is noiseless, as the noise figure of a two-port leaves out its
* load.

vrf      rf_source  0         dc 0 ac 1
rsource  rf_source  rf_board  50
xlg      rf_board   rf_bond   coil_gate
lbond    rf_bond    rf_in     1n
cpad     rf_in      0         {model_c_pad}
nnoise   rf_in      rf_out    vdd_model  vddc_model  0  lna_model
rload    rf_out     0         50 noisy=0

.control
set num_threads=1

* S-parameters, 10 MHz steps
sp lin 201 1.5e9 3.5e9
let frequency_hz = real(frequency)
let s21_db = db(mag(s_2_1))
let s11_db = db(mag(s_1_1))
set wr_singlescale
set wr_vecnames
wrdata @DATA@.sp.dat s21_db s11_db
let s_points = length(frequency_hz)
echo "s_points = $&s_points"

* Noise figure, 100 MHz steps and the carrier
set rf_noise_output = "v(rf_out)"
set rf_noise_input = vrf
set rf_noise_resistor = rsource
set rf_noise_resistance = 50
foreach nf_frequency 1.5e9 1.6e9 1.7e9 1.8e9 1.9e9 2.0e9 2.1e9 2.2e9 2.3e9 2.4e9 2.44e9 2.5e9 2.6e9 2.7e9 2.8e9 2.9e9 3.0e9 3.1e9 3.2e9 3.3e9 3.4e9 3.5e9
  set rf_frequency = $nf_frequency
  source benches/lib/rf_noise.ngs
  echo "nf_point $nf_frequency $rf_nf_db"
end
echo "deck_end = 1"
.endc
.end
