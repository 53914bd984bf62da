bias_loop bench: reference loop margin of lna_bias into the core's replica
* ----------------------------------------------------------------------------
* bias_loop.sp : reference loop margin of lna_bias into the core's replica
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply, reference and control pins
* ----------------------------------------------------------------------------
* Enabled at the untrimmed code 8, so only the bit 3 branch is selected.

vvdd      vdd_source      0         {vdd}
rvdd      vdd_source      vdd       0.2
vvref     vref_source     0         1.0
rvref     vref_source     vref      1k

ven       en_source       0         {vdd}
ren       en_source       en        50
ven_b     en_b_source     0         0
ren_b     en_b_source     en_b      50
vtsel_b0  tsel_b0_source  0         {vdd}
rtsel_b0  tsel_b0_source  tsel_b0   50
vtsel_b1  tsel_b1_source  0         {vdd}
rtsel_b1  tsel_b1_source  tsel_b1   50
vtsel_b2  tsel_b2_source  0         {vdd}
rtsel_b2  tsel_b2_source  tsel_b2   50
vtsel_b3  tsel_b3_source  0         0
rtsel_b3  tsel_b3_source  tsel_b3   50

* ----------------------------------------------------------------------------
* Replica load of lna_core
* ----------------------------------------------------------------------------
* MB, MBC, the VCAS diode and CCAS of lna_core. The MB source is the
* top of Ls, which sits within a millivolt of VSS, and IB returns through vib.

xmb_1    replica  vb    src      0   sky130_fd_pr__nfet_01v8      l=0.15 w=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmb_2    replica  vb    src      0   sky130_fd_pr__nfet_01v8      l=0.15 w=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmbc_1   vb       vcas  replica  0   sky130_fd_pr__nfet_01v8      l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmbc_2   vb       vcas  replica  0   sky130_fd_pr__nfet_01v8      l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmbc_3   vb       vcas  replica  0   sky130_fd_pr__nfet_01v8      l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmvcas   vcas     vcas  0        0   sky130_fd_pr__nfet_01v8      l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccas_1  vcas     0                  sky130_fd_pr__cap_mim_m3_1   w=22.57 l=22.57
xccas_2  vcas     0                  sky130_fd_pr__cap_mim_m3_1   w=22.57 l=22.57
vib      src      0     0

* ----------------------------------------------------------------------------
* Block and loop break
* ----------------------------------------------------------------------------
* Both injections sit between the OTA output and the mirror gate line, as in
* the loop bench of the whole macro.

vtian  pg og dc 0 ac 0
itian  0  og dc 0 ac 0

xbias vref og pg vb vcas en en_b tsel_b0 tsel_b1 tsel_b2 tsel_b3 vdd 0 lna_bias

.control
set num_threads=1

op
let ib_ua = 0
let ib_ua = i(vib)*1e6
if ib_ua < 1
  echo "bias_loop.sp: no bias current into the replica"
  quit 1
end
echo "ib_ua = $&ib_ua"
destroy all

set tian_drive = og
set tian_load = pg
set tian_sweep = ( dec 20 1 10g )
source benches/lib/tian.ngs
.endc
.end
