* ----------------------------------------------------------------------------
* fixture.spice : tester supplies, reference and static pins
* ----------------------------------------------------------------------------
* Decks add vpd, vtm, the RF source and load, and the macro instance.

* supplies
vvdd   vdd_source   0          {vdd}
rvdd   vdd_source   vdd        0.2
vvddc  vddc_source  0          {vdd_core}
rvddc  vddc_source  vdd_core   0.2
cvddc  vdd_core     0          1n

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
