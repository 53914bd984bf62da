tian double injection on an ideal two-pole loop
* ----------------------------------------------------------------------------
* tian_two_pole.sp : loaded two-pole loop with a known margin
* ----------------------------------------------------------------------------
* T(s) = g1 g2 r3 (r1 || r2) / ((1 + s (r1 || r2) c1) (1 + s r3 c3)). Both
* sides of the break are loaded, so a one-sided injection would read wrong.

.param g1=@G1@ g2=1m r1=1meg r2=1meg c1=1n r3=1k c3=@C3@

* drive side
gdrive og 0 c 0 {g1}
rdrive og 0 {r1}
cdrive og 0 {c1}

* break
@VTIAN@
@ITIAN@

* load side and second pole
rload  pg 0 {r2}
gload  0  c pg 0 {g2}
rpole  c  0 {r3}
cpole  c  0 {c3}

.control
set num_threads=1
@SETS@
source benches/lib/tian.ngs
.endc
.end
