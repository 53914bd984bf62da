trim rule of the decks without the fixture
* ----------------------------------------------------------------------------
* deck_trim_missing.sp : no VDD_CORE source, so the search must stop
* ----------------------------------------------------------------------------

.param vdd=1.8 vdd_core=1.8
.csparam corner_vdd = {vdd}
.csparam corner_vdd_core = {vdd_core}
vsupply vdd 0 1.8
rload   vdd 0 1k

.control
set num_threads=1
source benches/lib/trim.ngs
.endc
.end
