1 dB points of known gain tables
* ----------------------------------------------------------------------------
* rf_p1db_tables.sp : a falling gain and a gain that expands first
* ----------------------------------------------------------------------------
* The falling table is 20 - 0.0064 (pin + 30)^2 at 2 dB steps, which meets
* 19 dB between -18 and -16 dBm (-17.529 dBm on the straight line). The
* other rises to 20.5 dB before it falls through 19 dB at -20.5 dBm.

vnone  node  0  0
rnone  node  0  1

.control
op
let rf_pin = vector(11)*2 - 30
let rf_gain = 20 - 0.0064*(rf_pin + 30)^2
source benches/lib/rf_p1db.ngs
echo "falling_ip1db_dbm = $rf_ip1db_dbm"
echo "falling_step = $rf_p1db_step"

compose rf_gain values 20 20.3 20.5 20.2 19.6 18.8 18.0
let rf_pin = vector(7)*2 - 30
source benches/lib/rf_p1db.ngs
echo "expanding_ip1db_dbm = $rf_ip1db_dbm"
echo "expanding_step = $rf_p1db_step"
.endc
.end
