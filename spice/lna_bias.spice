* ----------------------------------------------------------------------------
* lna_bias.spice : reference loop, trimmed mirror and VCAS feed
* ----------------------------------------------------------------------------

.subckt lna_bias vref og pg vb vcas en en_b tsel_b0 tsel_b1 tsel_b2 tsel_b3
+ vdd vss

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* The OTA drives the mirror gate line, whose 3.5 pF of gate area is the
* dominant pole. The pair is degenerated to hold the crossing near 6 MHz,
* well below the pole of the RREF node.

* input pair, 16 um2 each for about 1 mV of offset
xmpair_fb     mirror     fb    source_fb  vss sky130_fd_pr__nfet_01v8     w=8  l=2    nf=1 ad=2.32  as=2.32 pd=16.58 ps=16.58
xmpair_ref    og         vref  source_ref vss sky130_fd_pr__nfet_01v8     w=8  l=2    nf=1 ad=2.32  as=2.32 pd=16.58 ps=16.58

* mirror load, lvt so that its diode sits near the pass device gate
xmload_diode  mirror     mirror vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=2    nf=1 ad=1.16  as=1.16 pd=8.58  ps=8.58
xmload_out    og         mirror vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=2    nf=1 ad=1.16  as=1.16 pd=8.58  ps=8.58

* degeneration, 40 kohm each, cuts the pair gm to about 17 uS
xrdegen_fb    source_fb  tail  vss sky130_fd_pr__res_high_po w=0.35 l=38
xrdegen_ref   source_ref tail  vss sky130_fd_pr__res_high_po w=0.35 l=38

* tail, 42 kohm for about 5 uA at tt with the pair sources near 0.2 V
xrtail        tail       tail_switch vss sky130_fd_pr__res_high_po w=0.35 l=40
xmtail_switch tail_switch en   vss        vss sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29  as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Reference branch
* ----------------------------------------------------------------------------
* IREF = VREF/RREF = 45 uA. RREF is sensed below the path switch, so the
* switch resistance stays out of IREF. The branches see 0.2 V more drain
* voltage than the pass device and run 2% above its unit current, so RREF
* is set for IB = 467.7 uA at code 8 (tt, 27 C, 1.8 V) into the core.

* pass device, 6 units of 10/1 (60 um2 for about 1.5% mismatch)
xmpass1       pass       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmpass2       pass       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmpass3       pass       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmpass4       pass       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmpass5       pass       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmpass6       pass       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58

* path switch, lvt at 2 um per unit like every branch switch, because a
* pfet_01v8 with its source 0.4 V below VDD drops 0.25 V at ss_cold
xmpath        fb         en_b  pass       vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48  as=3.48 pd=24.58 ps=24.58

* RREF, 4 x 5.57 kohm, wide for low mismatch and noise
xrref1        fb         rref1 vss sky130_fd_pr__res_high_po w=1.41 l=22.96
xrref2        rref1      rref2 vss sky130_fd_pr__res_high_po w=1.41 l=22.96
xrref3        rref2      rref3 vss sky130_fd_pr__res_high_po w=1.41 l=22.96
xrref4        rref3      vss   vss sky130_fd_pr__res_high_po w=1.41 l=22.96

* gate line pull-up in power-down
xmpullup      pg         en    vdd        vdd sky130_fd_pr__pfet_01v8     w=1  l=0.15 nf=1 ad=0.29  as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Base branch
* ----------------------------------------------------------------------------

* 45 units of 7.67 uA for 0.75 I0/N = 345 uA
xmbase1       base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase2       base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase3       base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase4       base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase5       base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase6       base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase7       base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase8       base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase9       base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase10      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase11      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase12      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase13      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase14      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase15      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase16      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase17      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase18      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase19      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase20      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase21      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase22      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase23      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase24      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase25      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase26      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase27      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase28      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase29      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase30      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase31      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase32      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase33      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase34      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase35      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase36      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase37      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase38      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase39      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase40      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase41      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase42      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase43      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase44      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmbase45      base       pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58

* branch switch, 2 um per unit
xmswitch_base vb         en_b  base       vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32

* ----------------------------------------------------------------------------
* Trim branches
* ----------------------------------------------------------------------------
* One LSB = I0/(30 N) = 15.3 uA is two units, so every branch shares the
* unit of the pass device.

* bit 0, 1 LSB
xmtrim0_1     trim0      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim0_2     trim0      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmswitch_trim0 vb        tsel_b0 trim0    vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 nf=1 ad=1.16  as=1.16 pd=8.58  ps=8.58

* bit 1, 2 LSB
xmtrim1_1     trim1      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim1_2     trim1      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim1_3     trim1      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim1_4     trim1      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmswitch_trim1 vb        tsel_b1 trim1    vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.35 nf=1 ad=2.32  as=2.32 pd=16.58 ps=16.58

* bit 2, 4 LSB
xmtrim2_1     trim2      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim2_2     trim2      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim2_3     trim2      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim2_4     trim2      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim2_5     trim2      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim2_6     trim2      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim2_7     trim2      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim2_8     trim2      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmswitch_trim2 vb        tsel_b2 trim2    vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32  as=4.64 pd=16.58 ps=33.16

* bit 3, 8 LSB
xmtrim3_1     trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_2     trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_3     trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_4     trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_5     trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_6     trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_7     trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_8     trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_9     trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_10    trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_11    trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_12    trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_13    trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_14    trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_15    trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmtrim3_16    trim3      pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmswitch_trim3 vb        tsel_b3 trim3    vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64  as=6.96 pd=33.16 ps=49.74

* ----------------------------------------------------------------------------
* VCAS feed
* ----------------------------------------------------------------------------
* ICAS follows IREF. At ss_hot and 1.62 V this copy keeps 0.35 V across it
* against a saturation voltage of 0.17 V, so its switch is kept wide.

* 6 units, as the pass device
xmcas1        cas        pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmcas2        cas        pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmcas3        cas        pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmcas4        cas        pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmcas5        cas        pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58
xmcas6        cas        pg    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=1 ad=2.9   as=2.9  pd=20.58 ps=20.58

* switch, 14 mV at ss_cold
xmswitch_cas  vcas       en_b  cas        vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9   as=5.8  pd=20.58 ps=41.16

.ends lna_bias
