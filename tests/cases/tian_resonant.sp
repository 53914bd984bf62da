tian double injection on a loop with a resonant peak
* ----------------------------------------------------------------------------
* tian_resonant.sp : loop gain that rises through 1 again
* ----------------------------------------------------------------------------
* First crossing near 160 kHz, then a peak of Q 10 at 500 kHz lifts the gain
* to about 3, so the gain crosses 1 three times.

gdrive og 0 c 0 1m
rdrive og 0 1meg
cdrive og 0 1n

vtian pg og dc 0 ac 0
itian 0  og dc 0 ac 0

rload  pg 0 1meg
eload  m  0 pg 0 1
rseries m n 3.183
lseries n c 10u
cshunt  c 0 10.13n

.control
set num_threads=1
set tian_drive = og
set tian_load = pg
set tian_sweep = ( dec 50 1 100meg )
source benches/lib/tian.ngs
.endc
.end
