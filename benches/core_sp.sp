core S-parameter bench: gain of the drawn core with bench bias
* ----------------------------------------------------------------------------
* core_sp.sp : S21 of lna_core alone, package and coils in place
* ----------------------------------------------------------------------------

.include benches/fixture.spice

* ----------------------------------------------------------------------------
* Coils
* ----------------------------------------------------------------------------
* Values of the coils file, each loss set at 2.44 GHz. They are written out
* here because the core's configuration lists lna_core alone.

.param f_coil = 2.44e9
lls    src       ls_inner  0.9n
rls    ls_inner  vss_rf    {6.283185307179586*f_coil*0.9n/10}
lld    vdd_core  ld_inner  6n
rld    ld_inner  drn       {6.283185307179586*f_coil*6n/10}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The replica takes 450 uA, so M1 carries 4.5 mA, and the VCAS diode takes
* 45 uA. Each source has 100 kohm across it, about what a mirror of
* pfet_01v8_lvt gives at these currents.

ivb     vdd  vb    450u
rvb     vdd  vb    100k
ivcas   vdd  vcas  45u
rvcas   vdd  vcas  100k

* normal mode, sense copy off
ven_b   en_b         0  0
vsen    sen          0  0
vsen_b  sen_b_source 0  {vdd}
rsen_b  sen_b_source sen_b 50

* ----------------------------------------------------------------------------
* Ports
* ----------------------------------------------------------------------------

vport1  rf_board  0         dc 0 ac 1 portnum 1 z0 50
llg     rf_board  lg_inner  6.6n
rlg     lg_inner  rf_bond   {6.283185307179586*f_coil*6.6n/30}
vport2  rf_out    0         dc 0 ac 0 portnum 2 z0 50

xcore rf_in gate rf_out src drn vb vcas atest en_b sen sen_b vdd vdd_core vss vss_rf
+ lna_core

.control
set num_threads=1

op
let core_ma = -i(vvddc)*1000
echo "core current: $&core_ma mA"

set rf_frequency = 2.44e9
set rf_band_low = 2.40e9
set rf_band_high = 2.48e9
sp lin 9 2.40e9 2.48e9
source benches/lib/rf_band.ngs
echo "s21_db = $rf_s21_db"
.endc
.end
