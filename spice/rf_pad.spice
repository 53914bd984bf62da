* ----------------------------------------------------------------------------
* rf_pad.spice : RF_IN pad protection and supply clamp
* ----------------------------------------------------------------------------

.subckt rf_pad rf_in gate vdd vdd_core vss vss_rf

* ----------------------------------------------------------------------------
* Junction devices
* ----------------------------------------------------------------------------
* Every diode of this block is the drain junction of a MOS device held off,
* n+ in the substrate or p+ in an n-well, as in a CMOS I/O cell. The kit's
* pw2nd and pd2nw subcircuits are not used. In the sign-off model set their
* series resistance is about 1e-11 ohm, and ngspice then lost several uA of
* KCL on any node away from ground (80 mV at the gate through RG) and
* stopped the macro's transients on a time step too small. The channel
* also conducts once a drain passes its gate by a threshold.

* primary pair at the pad, which carries the zap. Their 100 um suits about
* 13 mA/um at 1.33 A. They put 110 fF of their own on RF_IN, and the
* drawn pad and straps about 61 fF more.
* pfet_01v8 at 0.15 um leaks about 44 nA/um at ff, 1.98 V and 85 C, and
* 0.15 nA/um at 0.18 um, so the pfets held off across a supply are 0.18 um.
xmpad_up     rf_in     vdd       vdd       vdd       sky130_fd_pr__pfet_01v8  l=0.18 w=150 nf=15 ad=21.75 as=24.65 pd=158.7 ps=179.9
xmpad_down   rf_in     vss       vss       vss       sky130_fd_pr__nfet_01v8  l=0.15 w=100 nf=10 ad=14.5 as=17.4 pd=105.8 ps=127

* secondary pair at the M1 gate. Cin is the series element, so these carry
* only its displacement current, some 10 to 20 mA.
xmgate_up    gate      vdd       vdd       vdd       sky130_fd_pr__pfet_01v8  l=0.5 w=5   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmgate_down  gate      vss       vss       vss       sky130_fd_pr__nfet_01v8  l=0.5 w=5   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58

* VSS_RF both ways to VSS, the pfet in its own well on VSS
xmrf_down    vss_rf    vss       vss       vss       sky130_fd_pr__nfet_01v8  l=0.15 w=400 nf=40 ad=58   as=60.9 pd=423.2 ps=444.4
xmrf_up      vss_rf    vss       vss       vss       sky130_fd_pr__pfet_01v8  l=0.15 w=600 nf=60 ad=87   as=89.9 pd=634.8 ps=656

* VDD_CORE both ways to VDD, each pfet with its well on one supply. A path
* from VSS to VDD_CORE coupled the drain supply into the substrate and took
* the stability factor to 0.43, so VDD_CORE reaches VSS through the clamp.
xmcore_up    vdd_core  vdd       vdd       vdd       sky130_fd_pr__pfet_01v8  l=0.15 w=400 nf=40 ad=58   as=60.9 pd=423.2 ps=444.4
xmcore_back  vdd       vdd_core  vdd_core  vdd_core  sky130_fd_pr__pfet_01v8  l=0.15 w=400 nf=40 ad=58   as=60.9 pd=423.2 ps=444.4

* ----------------------------------------------------------------------------
* Rail clamp
* ----------------------------------------------------------------------------
* RC of about 0.75 us: longer than the 150 ns decay of an HBM zap, shorter
* than the 1 us supply ramp by too little to stay off during it, so the
* clamp conducts while the supply rises and lets go a few us later.

xrtrig_1  vdd        trig_1      vss  sky130_fd_pr__res_high_po  w=0.35 l=40
xrtrig_2  trig_1     trig_2      vss  sky130_fd_pr__res_high_po  w=0.35 l=40
xrtrig_3  trig_2     trig_3      vss  sky130_fd_pr__res_high_po  w=0.35 l=40
xrtrig_4  trig_3     trigger     vss  sky130_fd_pr__res_high_po  w=0.35 l=40
xctrig_1  trigger    vss              sky130_fd_pr__cap_mim_m3_1  w=25 l=25
xctrig_2  trigger    vss              sky130_fd_pr__cap_mim_m3_1  w=25 l=25
xctrig_3  trigger    vss              sky130_fd_pr__cap_mim_m3_1  w=25 l=25
xctrig_4  trigger    vss              sky130_fd_pr__cap_mim_m3_1  w=25 l=25

* inverter chain, tapered by about five into the clamp gate. The pfets of
* stages 1 and 3 are off while the clamp idles, so they are 0.18 um long
* and a quarter wider to keep their drive.
xmin1_n   drive_1    trigger    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=2   nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xmin1_p   drive_1    trigger    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=5   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmin2_n   drive_2    drive_1    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=10  nf=2  ad=1.45 as=2.9  pd=10.58 ps=21.16
xmin2_p   drive_2    drive_1    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=20  nf=4  ad=2.9  as=4.35 pd=21.16 ps=31.74
* The last pull-down is weak on purpose. At 40 um it cut 0.9 A of clamp
* current in a few ns at the end of a supply ramp, and the 1 nH VDD bond
* then rang the clamp on and off near 400 MHz (ss_cold). 5 um lets go over
* tens of ns and still holds the gate low while idle.
xmin3_n   clamp_gate drive_2    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=5   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmin3_p   clamp_gate drive_2    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28

* clamp, 3.2 mm as eight units of forty 10 um fingers, about 2 V at
* 1.33 A with its gate at VDD
xmclamp_1 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=423.2 ps=444.36
xmclamp_2 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=423.2 ps=444.36
xmclamp_3 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=423.2 ps=444.36
xmclamp_4 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=423.2 ps=444.36
xmclamp_5 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=423.2 ps=444.36
xmclamp_6 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=423.2 ps=444.36
xmclamp_7 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=423.2 ps=444.36
xmclamp_8 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=40 ad=58 as=60.9 pd=423.2 ps=444.36

.ends rf_pad
