* ----------------------------------------------------------------------------
* trim_cells_garbled.spice : stand-in cells that ngspice rejects
* ----------------------------------------------------------------------------
* The core is missing and a coil line has lost its value.

.subckt lna_ctrl pd tm trim0 trim1 trim2 trim3 en en_b sen sen_b tsel_b0
+ tsel_b1 tsel_b2 tsel_b3 vdd vss
ben      en      vss v = v(vdd,vss)
ben_b    en_b    vss v = 0
bsen     sen     vss v = 0
bsen_b   sen_b   vss v = v(vdd,vss)
btsel_b0 tsel_b0 vss v = v(vdd,vss)
btsel_b1 tsel_b1 vss v = v(vdd,vss)
btsel_b2 tsel_b2 vss v = v(vdd,vss)
btsel_b3 tsel_b3 vss v = v(vdd,vss)
.ends lna_ctrl

.subckt lna_bias vref og pg vb vcas en en_b tsel_b0 tsel_b1 tsel_b2 tsel_b3
+ vdd vss
rvb vb vss 1k
.ends lna_bias

.subckt coils src drn vdd_core vss
rsource_coil src vss
rdrain_coil  vdd_core drn 0.5
.ends coils

.subckt coil_gate p n
rgate p n 1
.ends coil_gate
