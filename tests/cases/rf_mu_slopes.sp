worst mu of a span at either end
* ----------------------------------------------------------------------------
* rf_mu_slopes.sp : constant-resistance bridged T equalisers
* ----------------------------------------------------------------------------
* Two 50 ohm arms, a bridge Z1 and a shunt Z2 with Z1 Z2 = 2500 keep both
* ports matched, so S21 = 50/(50 + Z1) and mu = |1 + Z1/50|^2. A 10 nH
* bridge gives the least mu at 0.5 GHz, a 0.5 pF bridge at 12 GHz. The
* unused element of each series pair is made a short.

vport1 in    0       dc 0 ac 1 portnum 1 z0 50
rarm1  in    mid     50
rarm2  mid   out     50
lbridge in   bridge  10n
cbridge bridge out   1
lshunt mid   shunt   1e-18
cshunt shunt 0       4p
vport2 out   0       dc 0 ac 0 portnum 2 z0 50

.control
set rf_mu_low = 0.5e9
set rf_mu_high = 12e9

sp lin 24 0.5e9 12e9
source benches/lib/rf_mu.ngs
echo "rising_mu = $rf_mu_min"

alter lbridge = 1e-18
alter cbridge = 0.5p
alter lshunt = 1.25n
alter cshunt = 1
sp lin 24 0.5e9 12e9
source benches/lib/rf_mu.ngs
echo "falling_mu = $rf_mu_min"
.endc
.end
