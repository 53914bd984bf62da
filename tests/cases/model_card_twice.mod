* model_card_twice.mod : the card at tt with gm given twice
.param model_c_pad = 1.712090e-13
.model lna_model lna_model
+ r_in=4.858743e+01
+ l_in=1.121935e-09
+ c_in=3.495705e-13
+ gm=2.517855e-02
+ gm3=-4.659017e-02
+ g_tank=2.629734e-03
+ c_tank=6.272280e-13
+ r_tank=2.129653e+01
+ l_tank=6.451076e-09
+ c_out=2.176878e-12
+ i_core=4.487570e-03
+ i_bias=5.453860e-04
+ gamma=9.768529e-01
+ gm=3.1e-02
