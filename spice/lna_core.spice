* ----------------------------------------------------------------------------
* lna_core.spice : inductively degenerated cascode and its replica
* ----------------------------------------------------------------------------

.subckt lna_core rf_in gate rf_out src drn vb vcas atest en_b sen sen_b vdd
+ vdd_core vss vss_rf

* ----------------------------------------------------------------------------
* Input device M1
* ----------------------------------------------------------------------------
* 300 um from design/pcno.tcl (Q_L = 4.4), as 20 units of three 5 um
* fingers, so that MB and M1S are two of the same units each.

xm1_1    cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_2    cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_3    cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_4    cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_5    cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_6    cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_7    cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_8    cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_9    cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_10   cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_11   cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_12   cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_13   cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_14   cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_15   cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_16   cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_17   cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_18   cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_19   cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1_20   cascode    gate       src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16

* ----------------------------------------------------------------------------
* Cascode M2
* ----------------------------------------------------------------------------
* 200 um keeps the pole of the cascode node near 10 GHz with less drain
* capacitance than a full-width device. Units of two 5 um fingers. L is
* 0.18 um, not the minimum, because at 0.15 um the DIBL of M2 against its
* low-Vds replicas moved the M1 drain 40 mV against MB from ss to ff.

xm2_1    drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_2    drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_3    drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_4    drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_5    drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_6    drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_7    drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_8    drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_9    drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_10   drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_11   drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_12   drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_13   drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_14   drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_15   drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_16   drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_17   drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_18   drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_19   drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2_20   drn        vcas       cascode    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
* IB enters vb and flows down MBC and MB. MB is one tenth of M1 and shares
* its source on the top of Ls, so the DC drop of the coil does not enter
* the ratio. MBC is three twentieths of M2: at its low Vds it has less DIBL
* than M2, and the 1.5 times width lowers its Vgs by about as much, so MB
* sits within 10 mV of the M1 drain at the trim point at every corner.

xmb_1    replica    vb         src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xmb_2    replica    vb         src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xmbc_1   vb         vcas       replica    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmbc_2   vb         vcas       replica    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmbc_3   vb         vcas       replica    vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* VCAS diode, 1/1 at ICAS: the cascode node sits at 0.28 to 0.48 V over the
* corners, at least 0.18 V above the Vdsat of M1
xmvcas   vcas       vcas       vss        vss sky130_fd_pr__nfet_01v8       l=1    w=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CCAS, 2 pF, holds the M2 gate at RF ground. It returns to vss_rf, the
* ground of Ls, so that the bounce of the shared VSS pin stays off the gate.
* A MIM unit is at most 30 um on a side, so each MIM of over 30 um is drawn
* as units of equal area and perimeter in total.
xccas_1  vcas       vss_rf sky130_fd_pr__cap_mim_m3_1    w=22.57 l=22.57
xccas_2  vcas       vss_rf sky130_fd_pr__cap_mim_m3_1    w=22.57 l=22.57

* ----------------------------------------------------------------------------
* Gate feed and DC blocks
* ----------------------------------------------------------------------------

* RG, 40 kohm: its noise costs about 0.04 dB, and its time constant with
* Cin is about 140 ns
xrg      vb         gate       vss            sky130_fd_pr__res_high_po     w=0.35 l=39

* Cin, 3 pF, ten times the gate capacitance
xcin_1   rf_in      gate                      sky130_fd_pr__cap_mim_m3_1    w=27.17 l=27.17
xcin_2   rf_in      gate                      sky130_fd_pr__cap_mim_m3_1    w=27.17 l=27.17

* Drain snubber, 50 ohm and 0.5 pF. Above the band the output stage is
* nearly lossless, and with the package ground inductance and the pad's
* supply diodes the stability factor fell below 1 from 4 to 20 GHz. It
* costs about 2 dB of S21. It returns to vss_rf, because its current on
* the VSS pin moves the bulk of M1 and M2. The resistor is four parallel
* units, because the heads of one 5.73 um unit alone have about 59 ohm.
xrsnub_1 drn        snub       vss_rf         sky130_fd_pr__res_high_po     w=5.73 l=2.3
xrsnub_2 drn        snub       vss_rf         sky130_fd_pr__res_high_po     w=5.73 l=2.3
xrsnub_3 drn        snub       vss_rf         sky130_fd_pr__res_high_po     w=5.73 l=2.3
xrsnub_4 drn        snub       vss_rf         sky130_fd_pr__res_high_po     w=5.73 l=2.3
xcsnub   snub       vss_rf                    sky130_fd_pr__cap_mim_m3_1    w=15.8 l=15.8

* ----------------------------------------------------------------------------
* Drain supply decoupling
* ----------------------------------------------------------------------------
* The VDD_CORE bond resonates near 7 GHz with the VDD_CORE to VDD pair of
* rf_pad, and with 0.6 nH on each ground pin the stability factor fell to
* 0.60 there (ff_cold). Two damped branches load VDD_CORE above the band.
* The branch to VSS lifts the factor near the band and the branch to VSS_RF
* from 4 to 7 GHz. Either alone left it near 0.95 at ff_cold. Together they
* cost about 0.5 dB of S21.

* 25 ohm as eight parallel units of the snubber resistor, well above the
* 10 ohm of the bond and 9.1 pF, so that their ring near 1.7 GHz is damped
xrdec_vss_1 vdd_core   dec_vss    vss            sky130_fd_pr__res_high_po     w=5.73 l=2.3
xrdec_vss_2 vdd_core   dec_vss    vss            sky130_fd_pr__res_high_po     w=5.73 l=2.3
xrdec_vss_3 vdd_core   dec_vss    vss            sky130_fd_pr__res_high_po     w=5.73 l=2.3
xrdec_vss_4 vdd_core   dec_vss    vss            sky130_fd_pr__res_high_po     w=5.73 l=2.3
xrdec_vss_5 vdd_core   dec_vss    vss            sky130_fd_pr__res_high_po     w=5.73 l=2.3
xrdec_vss_6 vdd_core   dec_vss    vss            sky130_fd_pr__res_high_po     w=5.73 l=2.3
xrdec_vss_7 vdd_core   dec_vss    vss            sky130_fd_pr__res_high_po     w=5.73 l=2.3
xrdec_vss_8 vdd_core   dec_vss    vss            sky130_fd_pr__res_high_po     w=5.73 l=2.3

* 9.1 pF as five full-size MIM units. 5 pF or less took the factor below 1
* near 1.6 GHz.
xcdec_vss_1 dec_vss    vss                       sky130_fd_pr__cap_mim_m3_1    w=30 l=30
xcdec_vss_2 dec_vss    vss                       sky130_fd_pr__cap_mim_m3_1    w=30 l=30
xcdec_vss_3 dec_vss    vss                       sky130_fd_pr__cap_mim_m3_1    w=30 l=30
xcdec_vss_4 dec_vss    vss                       sky130_fd_pr__cap_mim_m3_1    w=30 l=30
xcdec_vss_5 dec_vss    vss                       sky130_fd_pr__cap_mim_m3_1    w=30 l=30

* 67 ohm as three units. 50 to 100 ohm served in the sweeps.
xrdec_rf_1  vdd_core   dec_rf     vss            sky130_fd_pr__res_high_po     w=5.73 l=2.3
xrdec_rf_2  vdd_core   dec_rf     vss            sky130_fd_pr__res_high_po     w=5.73 l=2.3
xrdec_rf_3  vdd_core   dec_rf     vss            sky130_fd_pr__res_high_po     w=5.73 l=2.3

* 5.5 pF as three units, whose ring with the bond the 67 ohm damps
xcdec_rf_1  dec_rf     vss_rf                    sky130_fd_pr__cap_mim_m3_1    w=30 l=30
xcdec_rf_2  dec_rf     vss_rf                    sky130_fd_pr__cap_mim_m3_1    w=30 l=30
xcdec_rf_3  dec_rf     vss_rf                    sky130_fd_pr__cap_mim_m3_1    w=30 l=30

* Cout, 2 pF, a DC block into the 50 ohm load
xcout_1  drn        rf_out                    sky130_fd_pr__cap_mim_m3_1    w=22.57 l=22.57
xcout_2  drn        rf_out                    sky130_fd_pr__cap_mim_m3_1    w=22.57 l=22.57

* ----------------------------------------------------------------------------
* Sense copy
* ----------------------------------------------------------------------------
* M1S is one tenth of M1, with its gate on vb and its source on the top of
* Ls. M2S is three twentieths of M2 for the same reason as MBC, with ATEST
* at 0.9 V in place of VDD_CORE.

xm1s_1   sense      vb         src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm1s_2   sense      vb         src        vss sky130_fd_pr__nfet_01v8       l=0.15 w=15 nf=3 ad=2.9  as=2.9 pd=21.16 ps=21.16
xm2s_1   atest      sense_gate sense      vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2s_2   atest      sense_gate sense      vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2s_3   atest      sense_gate sense      vss sky130_fd_pr__nfet_01v8       l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* M2S gate feed, 20 kohm from the CCAS node, so that the switch edge draws
* little charge from VCAS
xrsense  vcas       sense_feed vss            sky130_fd_pr__res_high_po     w=0.35 l=19
xmtgn    sense_feed sen        sense_gate vss sky130_fd_pr__nfet_01v8       l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtgp    sense_feed sen_b      sense_gate vdd sky130_fd_pr__pfet_01v8_lvt   l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Holds the M2S gate at VSS in normal mode and in power-down. Without it
* the gate keeps VCAS after a test and ATEST sinks about 0.45 mA.
xmsoff   sense_gate sen_b      vss        vss sky130_fd_pr__nfet_01v8       l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Power-down pull-downs
* ----------------------------------------------------------------------------
* 2/0.15 empties CCAS in a few ns. The gate follows vb through RG and is
* below 10 mV within 1 us.

xmvboff  vb         en_b       vss        vss sky130_fd_pr__nfet_01v8       l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvcoff  vcas       en_b       vss        vss sky130_fd_pr__nfet_01v8       l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lna_core
