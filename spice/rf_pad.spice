* ----------------------------------------------------------------------------
* rf_pad.spice : RF_IN pad protection and supply clamp
* ----------------------------------------------------------------------------

.subckt rf_pad rf_in gate vdd vdd_core vss vss_rf

* ----------------------------------------------------------------------------
* Primary diodes at the pad
* ----------------------------------------------------------------------------
* They carry the whole zap. Their 140 fF is what the L-section through Lg
* and the bond can absorb beside the gate branch, so they are smaller than
* a 2 kV zap needs with the series resistance of the kit's ngspice library
* (600 and 981 ohm um2 over the area).

xdup     rf_in      vdd         sky130_fd_pr__diode_pd2nw_05v5  area=60  perim=32
xddown   vss        rf_in       sky130_fd_pr__diode_pw2nd_05v5  area=80  perim=36

* ----------------------------------------------------------------------------
* Secondary diodes at the M1 gate
* ----------------------------------------------------------------------------
* Cin is the series element, so these carry only its displacement current,
* some 10 to 20 mA, and hold the gate within a diode of VSS and VDD. The
* upper one is the drain junction of a pfet held off by VDD on its gate. A
* pd2nw diode there has its near-zero model resistance on the gate side,
* and ngspice then loses several uA of KCL at the gate, 80 mV through RG.

xmgate_up    gate   vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdgate_down  vss    gate        sky130_fd_pr__diode_pw2nd_05v5  area=10  perim=13

* ----------------------------------------------------------------------------
* Ground and core supply diodes
* ----------------------------------------------------------------------------
* VSS_RF has no path of its own to the substrate, so a pair joins it to VSS
* both ways. The pd2nw well sits on VSS. VDD_CORE and VDD are joined both
* ways, not VDD_CORE to VSS: a diode from VSS to VDD_CORE coupled the drain
* supply into the substrate and took the stability factor to 0.43.
*
* The supply pair are pfets held off, each with its well and gate on one
* supply and its drain on the other: the drain junction is the diode, and
* the channel conducts too once the drain is a threshold above the well.
* pd2nw diodes there have their near-zero model resistance at 1.8 V, and
* every transient then stopped on a time step too small at VDD.

xdrf_down    vss       vss_rf   sky130_fd_pr__diode_pw2nd_05v5  area=400  perim=80
xdrf_up      vss_rf    vss      sky130_fd_pr__diode_pd2nw_05v5  area=400  perim=80
xmcore_up    vdd_core  vdd       vdd       vdd       sky130_fd_pr__pfet_01v8  l=0.5 w=40 nf=8 ad=11.6 as=14.5 pd=51.3 ps=64.2
xmcore_back  vdd       vdd_core  vdd_core  vdd_core  sky130_fd_pr__pfet_01v8  l=0.5 w=40 nf=8 ad=11.6 as=14.5 pd=51.3 ps=64.2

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

* inverter chain, tapered by about five into the clamp gate
xmin1_n   drive_1    trigger    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=2   nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xmin1_p   drive_1    trigger    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=4   nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
xmin2_n   drive_2    drive_1    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=10  nf=2  ad=1.45 as=2.9  pd=10.58 ps=21.16
xmin2_p   drive_2    drive_1    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=20  nf=4  ad=2.9  as=4.35 pd=21.16 ps=31.74
xmin3_n   clamp_gate drive_2    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=40  nf=8  ad=5.8  as=7.25 pd=42.32 ps=52.9
xmin3_p   clamp_gate drive_2    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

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
