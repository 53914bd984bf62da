gain table that never compresses
* ----------------------------------------------------------------------------
* rf_p1db_no_drop.sp : the gain falls only 0.6 dB over the table
* ----------------------------------------------------------------------------

vnone  node  0  0
rnone  node  0  1

.control
op
let rf_pin = vector(8)*2 - 30
compose rf_gain values 20 20 19.9 19.9 19.8 19.7 19.5 19.4
source benches/lib/rf_p1db.ngs
echo "no_drop_ip1db_dbm = $rf_ip1db_dbm"
.endc
.end
