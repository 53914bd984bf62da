* ----------------------------------------------------------------------------
* trim_cells.spice : leaf cells with a known current table
* ----------------------------------------------------------------------------
* VDD_CORE current = offset + slope x code + supply x (VDD - 1.8 V)
* + drift x (T - 27 C) + curve x (T - 27 C)^2. The code is decoded from the
* trim drives and passed to the core on vb as 0.1 V per step.

.param offset=@OFFSET@ slope=@SLOPE@ supply=@SUPPLY@ drift=@DRIFT@ curve=@CURVE@

.subckt lna_ctrl pd tm trim0 trim1 trim2 trim3 en en_b sen sen_b tsel_b0
+ tsel_b1 tsel_b2 tsel_b3 vdd vss
ben      en      vss v = v(vdd,vss)*(1 - u(v(pd,vss) - 0.5*v(vdd,vss)))
ben_b    en_b    vss v = v(vdd,vss)*u(v(pd,vss) - 0.5*v(vdd,vss))
bsen     sen     vss v = 0
bsen_b   sen_b   vss v = v(vdd,vss)
btsel_b0 tsel_b0 vss v = v(vdd,vss)*(1 - u(v(trim0,vss) - 0.5*v(vdd,vss)))
btsel_b1 tsel_b1 vss v = v(vdd,vss)*(1 - u(v(trim1,vss) - 0.5*v(vdd,vss)))
btsel_b2 tsel_b2 vss v = v(vdd,vss)*(1 - u(v(trim2,vss) - 0.5*v(vdd,vss)))
btsel_b3 tsel_b3 vss v = v(vdd,vss)*(1 - u(v(trim3,vss) - 0.5*v(vdd,vss)))
.ends lna_ctrl

.subckt lna_bias vref og pg vb vcas en en_b tsel_b0 tsel_b1 tsel_b2 tsel_b3
+ vdd vss
bvb   vb   vss v = 0.1*((1 - u(v(tsel_b0,vss) - 0.9)) + 2*(1 - u(v(tsel_b1,vss) - 0.9))
+ + 4*(1 - u(v(tsel_b2,vss) - 0.9)) + 8*(1 - u(v(tsel_b3,vss) - 0.9)))
rvref vref vss 1meg
rog   og   vss 1meg
rvcas vcas vss 1meg
.ends lna_bias

.subckt lna_core rf_in gate rf_out src drn vb vcas atest en_b sen sen_b vdd
+ vdd_core vss vss_rf
bcore   drn      src i = offset + slope*v(vb,vss)/0.1 + supply*(v(vdd,vss) - 1.8)
+ + drift*(temper - 27) + curve*(temper - 27)*(temper - 27)
bm1     cascode  vss v = 0.3 + 0.1*(v(vdd,vss) - 1.8)
bmb     replica  vss v = 0.35 + 0.05*(v(vdd,vss) - 1.8)
rrf_in  rf_in    vss 1meg
rgate   gate     vss 1meg
rrf_out rf_out   vss 1meg
ratest  atest    vss 1meg
.ends lna_core

.subckt rf_pad rf_in gate vdd vdd_core vss vss_rf
rpad rf_in vss 1meg
.ends rf_pad

.subckt coils src drn vdd_core vss
rsource_coil src      vss 0.5
rdrain_coil  vdd_core drn 0.5
.ends coils

.subckt coil_gate p n
rgate p n 1
.ends coil_gate
