trim rule of the decks on a known current table
* ----------------------------------------------------------------------------
* deck_trim_table.sp : stand-in macro with a known current table
* ----------------------------------------------------------------------------
* VDD_CORE current = offset + slope x code + 1 mA x (T - 27 C)/100, so the
* search must run at 27 C to find the code that the table gives.

.param vdd=1.62 vdd_core=1.62
.param offset=@OFFSET@ slope=@SLOPE@
.temp 85
.include ../../benches/fixture.spice

* the fixture's RF_IN bond ends in 50 ohm
rbond rf_bond 0 50

bcore vdd_core 0 i = offset + slope*(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3))/1.8
+ + 1m*(temper - 27)/100
rload_vdd   vdd   0 10k
rload_vref  vref  0 1meg
rload_atest atest 0 1meg

.control
set num_threads=1
source benches/lib/trim.ngs
op
let restored_vdd = v(vdd)
let restored_vdd_core = v(vdd_core)
let restored_trim0 = v(trim0)
let restored_trim3 = v(trim3)
echo "restored_temp = $temp"
echo "restored_vdd = $&restored_vdd"
echo "restored_vdd_core = $&restored_vdd_core"
echo "restored_trim0 = $&restored_trim0"
echo "restored_trim3 = $&restored_trim3"
.endc
.end
