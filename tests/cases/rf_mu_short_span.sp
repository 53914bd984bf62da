stability sweep short of its span
* ----------------------------------------------------------------------------
* rf_mu_short_span.sp : the sweep stops at 6 GHz of a 12 GHz span
* ----------------------------------------------------------------------------

vport1 in    0    dc 0 ac 1 portnum 1 z0 50
lseries in   out  5n
vport2 out   0    dc 0 ac 0 portnum 2 z0 50

.control
sp lin 12 0.5e9 6e9
set rf_mu_low = 0.5e9
set rf_mu_high = 12e9
source benches/lib/rf_mu.ngs
echo "short_mu = $rf_mu_min"
.endc
.end
