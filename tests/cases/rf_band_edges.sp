worst S11 of a band at either edge
* ----------------------------------------------------------------------------
* rf_band_edges.sp : series L and series C between two 50 ohm ports
* ----------------------------------------------------------------------------
* A series Z between the ports gives S11 = Z/(Z + 100) and
* S21 = 100/(Z + 100). With 5 nH the worst S11 is at 2.48 GHz, with 1 pF
* it is at 2.40 GHz. The unused element is made a short.

vport1 in    0     dc 0 ac 1 portnum 1 z0 50
lseries in   mid   5n
cseries mid  out   1
vport2 out   0     dc 0 ac 0 portnum 2 z0 50

.control
set rf_frequency = 2.44e9
set rf_band_low = 2.40e9
set rf_band_high = 2.48e9

sp lin 9 2.40e9 2.48e9
source benches/lib/rf_band.ngs
echo "inductor_s21_db = $rf_s21_db"
echo "inductor_s11_db = $rf_s11_max_db"

alter lseries = 1e-18
alter cseries = 1p
sp lin 9 2.40e9 2.48e9
source benches/lib/rf_band.ngs
echo "capacitor_s21_db = $rf_s21_db"
echo "capacitor_s11_db = $rf_s11_max_db"

sp lin 24 0.5e9 12e9
set rf_mu_low = 0.5e9
set rf_mu_high = 12e9
source benches/lib/rf_mu.ngs
echo "capacitor_mu = $rf_mu_min"
.endc
.end
