loop bench: reference current loop margin by double injection
* ----------------------------------------------------------------------------
* loop.sp : reference current loop margin by double injection
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/fixture.spice

* control pins, normal mode
vpd  pd_source 0 0
rpd  pd_source pd 50
vtm  tm_source 0 0
rtm  tm_source tm 50

* RF ports terminated
rsource  rf_board 0 50
xlg      rf_board rf_bond coil_gate
rload    rf_out   0 50

* Both injections sit between the OTA output and the mirror gate line, so
* the gate line, the Miller paths and the RREF node keep their own loading.
vtian  pg og dc 0 ac 0
itian  0  og dc 0 ac 0

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 og pg vdd vdd_core vss
+ vss_rf lna_macro

.control
set num_threads=1
source benches/lib/trim.ngs

set tian_drive = og
set tian_load = pg
set tian_sweep = ( dec 20 1 10g )
source benches/lib/tian.ngs
.endc
.end
