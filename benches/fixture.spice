* ----------------------------------------------------------------------------
* fixture.spice : tester supplies, package, reference and static pins
* ----------------------------------------------------------------------------
* Decks add vpd, vtm, the RF source and load, and the macro instance. Bench
* ground is node 0. The macro's pins vdd, vdd_core, vss and vss_rf reach it
* through the package below, and the gate coil ends on rf_bond.

.param l_ground = 0.3n
.param l_supply = 1n

* supplies, decoupled on the board
vvdd   vdd_source   0           {vdd}
rvdd   vdd_source   vdd_board   0.2
cvdd   vdd_board    0           1n
vvddc  vddc_source  0           {vdd_core}
rvddc  vddc_source  vddc_board  0.2
cvddc  vddc_board   0           1n

* package: bond and lead of each supply and ground pin
lpkg_vdd     vdd_board   vdd       {l_supply}
lpkg_vddc    vddc_board  vdd_core  {l_supply}
lpkg_vss     vss         vss_pkg   {l_ground}
rpkg_vss     vss_pkg     0         0.05
lpkg_vss_rf  vss_rf      rf_pkg    {l_ground}
rpkg_vss_rf  rf_pkg      0         0.05

* RF_IN bond, from the gate coil on the board to the pad of rf_pad
lpkg_rf      rf_bond     rf_in     {l_supply}

* reference and test pin
vvref   vref_source   0       1.0
rvref   vref_source   vref    1k
vatest  atest_source  0       0.9
ratest  atest_source  atest   10

* trim bits, set by benches/lib/trim.ngs
vt0  trim0_source  0      0
rt0  trim0_source  trim0  50
vt1  trim1_source  0      0
rt1  trim1_source  trim1  50
vt2  trim2_source  0      0
rt2  trim2_source  trim2  50
vt3  trim3_source  0      0
rt3  trim3_source  trim3  50

.csparam corner_vdd      = {vdd}
.csparam corner_vdd_core = {vdd_core}
