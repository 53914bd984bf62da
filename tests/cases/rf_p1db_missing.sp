gain table that was never made
* ----------------------------------------------------------------------------
* rf_p1db_missing.sp : rf_p1db.ngs called with no rf_gain vector
* ----------------------------------------------------------------------------

vnone  node  0  0
rnone  node  0  1

.control
op
let rf_pin = vector(11)*2 - 30
source benches/lib/rf_p1db.ngs
echo "missing_ip1db_dbm = $rf_ip1db_dbm"
.endc
.end
