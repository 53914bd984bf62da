* The cells of bench curves_sp
* lna_core, extracted by Magic
.subckt lna_core a b
r1 a b 1k
.ends lna_core

* rf_pad, extracted by Magic
.subckt rf_pad a b
r1 a b 1k
.ends rf_pad

* lna_bias, extracted by Magic, then edited
* coils
.subckt coils a b
l1 a b 1n
.ends coils
