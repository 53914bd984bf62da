* model_card_missing.mod : the card at tt without its gm3 line
.param model_c_pad = 1.500000e-13
.model lna_model lna_model
+ r_in=5.666370e+01
+ l_in=1.145011e-09
+ c_in=3.361166e-13
+ gm=2.564317e-02
+ g_tank=2.635667e-03
+ c_tank=3.813873e-13
+ l_tank=7.165282e-09
+ c_out=2.052786e-12
+ i_core=4.487570e-03
+ i_bias=5.453850e-04
+ gamma=9.242091e-01
