gain table with a power that falls
* ----------------------------------------------------------------------------
* rf_p1db_falling_pin.sp : the same table written from high power down
* ----------------------------------------------------------------------------

vnone  node  0  0
rnone  node  0  1

.control
op
let rf_pin = -10 - vector(11)*2
let rf_gain = 20 - 0.0064*(rf_pin + 30)^2
source benches/lib/rf_p1db.ngs
echo "falling_pin_ip1db_dbm = $rf_ip1db_dbm"
.endc
.end
