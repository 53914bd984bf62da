* ----------------------------------------------------------------------------
* lna_top.spice : macro wiring of core, bias, control and coils
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Macro with the loop node split
* ----------------------------------------------------------------------------
* The OTA output (og) and the mirror gate line (pg) stay apart here so that
* the loop bench can inject between them. lna_top joins them.

.subckt lna_macro rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 og pg
+ vdd vdd_core vss vss_rf
xcore rf_in gate rf_out src drn vb vcas atest en_b sen sen_b vdd vdd_core vss
+ vss_rf lna_core
xpad rf_in gate vdd vdd_core vss vss_rf rf_pad
xbias vref og pg vb vcas en en_b tsel_b0 tsel_b1 tsel_b2 tsel_b3 vdd vss
+ lna_bias
xctrl pd tm trim0 trim1 trim2 trim3 en en_b sen sen_b tsel_b0 tsel_b1 tsel_b2
+ tsel_b3 vdd vss lna_ctrl
xcoil src drn vdd_core vss_rf coils
.ends lna_macro

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

.subckt lna_top rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd
+ vdd_core vss vss_rf
xmacro rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 pg pg vdd
+ vdd_core vss vss_rf lna_macro
.ends lna_top
