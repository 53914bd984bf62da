# 2.4 GHz Low-Noise Amplifier Macro for SKY130

This IP is the low-noise amplifier of a BLE and Wi-Fi receiver front end on SKY130. It is an inductively degenerated cascode of nfet_01v8 devices biased at 4.5 mA from its own supply VDD_CORE, with a resistor-referenced bias, a 4-bit trim that the tester sets from the VDD_CORE current, a 1:10 sense copy of the core on ATEST for production test, and power-down switches. The input device is sized by power-constrained noise optimisation with the loss of the off-chip gate coil included. The circuit is hand-written SPICE on the kit's devices, and the control logic is SystemVerilog synthesised to sky130_fd_sc_hd and simulated at transistor level.

RF_IN enters through rf_pad, a drawn bond pad with a two-stage protection network and an RC-triggered rail clamp, rated for 1 kV HBM. lna_core, lna_bias and rf_pad are drawn in Magic from the kit's device generators and signed off as analog blocks, and every RF, trim, sense, ESD and system figure below comes from their extracted netlists in a stated package and ground model. A Verilog-A model takes its parameters from transistor runs at each corner, and the control logic has its own Icarus benches and goes through the stock OpenROAD flow. The datasheet (doc/datasheet.md) gives every figure with its conditions, source and run.

## 1 Block Diagram

The macro consists of the blocks shown below. Ls and Ld are lumped coils outside the drawn core, and Lg is an off-chip part that benches place between the 50 ohm source and the RF_IN bond. Ls, CCAS and the drain snubber return through their own ground pin VSS_RF, apart from VSS, which carries the substrate, the bias and the logic.

```
  source --[Lg 6.6 nH, Q 30]-[bond 1 nH]-- RF_IN pad --||-- gate --+                 VDD_CORE
                                           |       Cin 3p     |    |                     |
                               rf_pad: primary pair    secondary pair RG 40k      [Ld 6 nH, Q 10]
                               to VDD and VSS          to VDD and VSS  |                 |
  VREF --> lna_bias --IB--> vb --+-- MBC/MB    vcas-+-- M2 (200 um) ---------+--||-- RF_OUT
  (OTA, RREF, lvt mirror,        |   replica   CCAS |                 drn    |  Cout 2p
   base + 4 trim branches,       |   (1:10)    2p   M1 (300 um)      snubber |  50 ohm, 0.5 pF
   ICAS copy)  --ICAS--> vcas    +-- M1S/M2S (1:10) --|------------------------ ATEST (test mode)
       ^                                            src
  lna_ctrl <-- PD, TM, TRIM[3:0]                     |
  (sky130_fd_sc_hd gates)                      [Ls 0.9 nH, Q 10]
                                                     |
            VSS_RF (CCAS and snubber return) <-- rf_pad both ways --> VSS (substrate)
            VDD_CORE <-- rf_pad both ways --> VDD <-- RC-triggered clamp --> VSS
            VDD_CORE --25 ohm, 9.1 pF--> VSS and --67 ohm, 5.5 pF--> VSS_RF (lna_core)
```
The blocks are listed in the following table.

| Block | Source | Contents |
|---|---|---|
| lna_core | spice/lna_core.spice | M1, M2, replica MB and MBC, VCAS diode, CCAS, RG, Cin, Cout, drain snubber, damped VDD_CORE decoupling, sense copy M1S and M2S, power-down and test switches |
| lna_bias | spice/lna_bias.spice | OTA, RREF on res_high_po, lvt pass device, base branch, four binary trim branches, VCAS copy |
| lna_ctrl | rtl/lna_ctrl.sv | PD, TM and TRIM decoded into switch drives, synthesised by `make` to build/rtl/lna_ctrl.spice |
| coils | spice/coils.spice | lumped Ls and Ld (Q = 10 at 2.44 GHz) and the off-chip Lg of 6.6 nH (Q = 30) |
| rf_pad | spice/rf_pad.spice | RF_IN bond pad, primary and secondary protection, VSS_RF to VSS and VDD_CORE to VDD pairs, RC-triggered clamp from VDD to VSS |
| lna_top | spice/lna_top.spice | wiring of the blocks and coils, with the pins below |

## 2 Pins

The macro has the following pins.

| Pin | Direction | Level | Function |
|---|---|---|---|
| RF_IN | input | AC | RF input after the off-chip gate coil, DC-blocked on chip |
| RF_OUT | output | AC | 50 ohm output, DC-blocked on chip |
| VDD_CORE | supply | 1.62 to 1.98 V | cascode current through Ld, read by the tester during the trim |
| VDD | supply | 1.62 to 1.98 V | bias, control and sense copy |
| VSS | ground | 0 V | substrate, bias, logic and sense copy ground |
| VSS_RF | ground | 0 V | return of Ls, CCAS and the drain snubber |
| VREF | input | 1.0 V | reference voltage from the bench, high impedance |
| PD | input | CMOS | power-down, active high, dominant over every other input |
| TM | input | CMOS | test mode, connects the sense copy to ATEST |
| TRIM[3:0] | input | CMOS | trim code, core current = I0 x (0.75 + code/30), code 8 untrimmed |
| ATEST | analog | 0.9 V | sinks one tenth of the core current in test mode |

## 3 Operating Conditions

Every bench places the macro in the environment below, which benches/fixture.spice holds once for all of them. The ports and the supplies sit on the board ground, and the package lies between the board and the macro's pins. S11, S21 and NF are met with this model. The stability factor is also held with 0.6 nH on each ground pin (row mu_ground), and a package with more ground inductance than that needs its own check.

| Item | Model |
|---|---|
| RF source and load | 50 ohm, on the board ground |
| gate coil Lg | 6.6 nH off chip, Q = 30 at 2.44 GHz, between the source and the RF_IN bond |
| source and load coils Ls and Ld | 0.9 nH and 6 nH lumped, Q = 10 at 2.44 GHz |
| RF_IN bond | 1 nH from the gate coil to the pad of rf_pad, whose capacitance is drawn and extracted |
| ground pins VSS and VSS_RF | 0.3 nH and 50 mohm each to the board ground |
| supply pins VDD and VDD_CORE | 1 nH bond each, from a source of 0.2 ohm with 1 nF on the board |
| supply sequence | VDD and VDD_CORE rise and fall together, each ramp 1 us or longer |
| VREF | 1.0 V through 1 kohm |
| ATEST | held at 0.9 V through 10 ohm |
| PD, TM and TRIM[3:0] | CMOS levels at the corner's VDD through 50 ohm, 1 ns edges |

## 4 Results

lna_core, lna_bias and rf_pad are drawn, and every bench of the macro simulates their extracted netlists (capacitance only) with the coils, the package model and the control gates of lna_ctrl as schematics. The table gives every locked row and the project's own rows. Each figure is the worst over the row's corners (tt, ss_hot, ss_cold, ff_cold unless the row names fewer) and, where the row asks for it, over the 20 fixed-seed mismatch samples of the row. Every figure of the macro comes from run D2, `signoff sim signoff/lna.toml sp noise p1db power trim sense system loop model hbm hbm_goal supply_ramp logic flow -j 8` on 2026-12-25 (9 min 36 s on 8 cores), except the rows model_s21, iip3 and model_gain, which come from run M2, the model bench at each corner in one `signoff sim` run of `make model-records` on 2026-12-25 09:32 UTC, made after the model's load coil branch gained its series resistance (Design Notes of the LNA Macro, note 6.3). The last three rows come from the blocks' own configurations on the same day. Section 8 says where the sign-off verdict of this revision is found.

| Row | Limit | Value | Worst corner | Source | Status |
|---|---|---|---|---|---|
| s21 | at least 8 dB | 9.76 dB | ss_hot | extracted | met |
| nf | at most 4.0 dB | 1.97 dB | ss_hot | extracted | met |
| s11 | at most -8 dB | -9.30 dB | ss_hot | extracted | met |
| ip1db | at least -22 dBm | -10.77 dBm | tt only | extracted | met |
| power | at most 18 mW | 9.06 mW | tt only | extracted | met |
| trim | at most 5% | 1.74% | tt, sample 19 of 20 | extracted | met |
| trim_untrimmed | reported | -15.6% to +24.9% | ss_cold and ff_cold | extracted | reported |
| trim_drift | reported | 2.03% to 3.87% | ff_cold | extracted | reported |
| sense | at most 10% | 7.86% | ss_cold, sample 3 of 20 | extracted | met |
| function_tt | at least 8 dB | 10.54 dB | tt only | extracted | met |
| function | at least 8 dB | 9.69 dB | ss_hot | extracted | met |
| bias_loop | at least 60 deg | 70.65 deg | ss_cold | extracted | met |
| model_s21 | at most 1 dB | 0.07 dB | ss_cold | model and extracted | met |
| iip3 (stretch) | at least -10 dBm | -3.51 dBm | ss_cold | model | met |
| nf_stretch (stretch) | at most 3.0 dB | 1.49 dB | tt only | extracted | met |
| logic_bench | 0 | 0 | no corners | RTL | met |
| logic_reset | 0 | 0 | no corners | RTL | met |
| flow_setup | at least 0 ns | 2.21 ns | slow (ss, -40 C, 1.60 V) | routed lna_ctrl | met |
| flow_hold | at least 0 ns | 16.22 ns | fast (ff, -40 C, 1.95 V) | routed lna_ctrl | met |
| flow_route | 0 | 0 | | routed lna_ctrl | met |
| mu (project), 0.1 to 30 GHz | at least 1 | 1.0014 | ff_cold | extracted | met |
| mu_ground (project), 0.6 nH on each ground pin | at least 1 | 1.0014 | ff_cold | extracted | met |
| hbm_oxide (project), 1 kV | at most 5 V | 4.63 V | ss_cold | extracted | met |
| hbm_junction (project), 1 kV | at most 11.7 V | 4.63 V | ss_cold | extracted | met |
| hbm_gate (project), -2 kV to VSS_RF | at most 5 V | 3.32 V | ss_cold | extracted | met |
| hbm_junction_2kv (project) | at most 11.7 V | 6.05 V | ff_cold | extracted | met |
| supply_clamp (project) | at most 1 uA | 0.0008 uA | ss_hot | extracted | met |
| supply_core (project) | at most 5% | 0.00004% | tt | extracted | met |
| pd_current (project) | at most 1 uA | 0.041 uA | ss_hot | extracted | met |
| atest_normal (project) | at most 1 uA | 0.0001 uA | ss_hot | extracted | met |
| atest_pd (project) | at most 1 uA | 0.0008 uA | ss_hot | extracted | met |
| model_gain (project) | at least 8 dB | 9.82 dB | ss_hot | model | met |
| leakage of rf_pad alone | at most 1 uA | 0.012 uA | ss_hot | extracted | met |
| s21 of lna_core alone | at least 8 dB | 9.95 dB | ss_hot | extracted | met |
| bias_loop of lna_bias alone | at least 60 deg | 70.82 deg | ss_cold | extracted | met |

The stability factor's lowest point is the 0.1 GHz end of the sweep at both ground inductances, and above 0.5 GHz it is at least 1.041. With 0.6 nH on the ground pins S21 falls by 0.98 to 1.15 dB and S11 reads at most -8.64 dB, which no row holds. pd_current, atest_normal and atest_pd catch a sense copy or a bias path left on outside its mode. With the M2S gate pull-down left out of the schematic and the layout of lna_core (the planted fault tests/faults/missing_sense_pulldown.patch), atest_normal reads 466.5 uA at tt in `signoff sim` on a patched copy. model_gain holds the model's own S21, so that a circuit slip that moves the model is caught where the model still follows the transistors. With Ld typed as 0.6 nH (tests/faults/load_coil_decimal.patch) the model's S21 reads 7.20 dB at tt. With the power-down gate left out of the sense switch drive of lna_ctrl (tests/faults/sense_on_in_power_down.patch) the logic bench counts 57 failures. With the M1 gate's pull-down device left out of rf_pad (tests/faults/missing_gate_clamp.patch) hbm_gate reads 6.53 V at tt. These fault figures were read on patched copies when each fault was written, and CI reruns every fault.

In run D2, in the system bench, the core current first crossed 90% of its final value 0.33 to 0.57 us after PD fell, then overshot to several times that value before it settled (a scratch copy of the same bench on the extracted blocks, Design Notes of the LNA Macro, note 4.19). The largest VCAS disturbance at the TM edges was 17 to 21 mV. The tester's trim chose codes 5 to 9 at tt, 9 to 14 at ss_cold and 2 to 5 at ff_cold over the 20 samples, and the M1 drain sat 3.5 to 15.3 mV below the MB drain at the trim point. At tt the peak drain current of M1 at the 1 dB compression point is 14.0 mA.

Longer runs outside CI are recorded in doc/. `make crossings` (Crossing Corners of the LNA Macro) runs every bench at ss with 1.98 V and -40 C, at ff with 1.62 V and 85 C, and at ff with 1.98 V and 85 C, in one `signoff sim` run of 2026-12-25, and every row is met there. pd_current reads 0.598 uA at ff with 1.98 V and 85 C (it read 11.14 uA before the pad's idle pfets were lengthened), S11 at most -8.69 dB (ff_hot_lv) and the worst sense error of 20 samples 8.05% (ff_hot_lv). At the crossing of ss with 1.98 V and -40 C the sense error reads 7.06%, where it read 10.67% on the previous revision. No change of this revision was aimed at the sense copy, and the netlists gained devices, so the same seeds no longer draw the same mismatch and the two figures are not a like-for-like comparison. The 200-sample `make mc` run of 2026-12-25 (Mismatch Sweeps of the Bias Trim and Sense Copy) gives a worst trim error of 2.30% (ff_cold) and a worst sense error of 9.38% (ss_cold), so none of its 600 samples exceeds the 10% sense limit, where on the revision before rf_pad one sample of 200 did at each of tt, ss_cold and ff_cold. `make source-bus` (Sense Error Against the Source Bus Resistance) and `make stability-span` were run again on this revision.

## 5 Input Device Sizing

design/pcno.tcl repeats the power-constrained noise optimisation of "Optimal design of a CMOS low-noise amplifier under a power constraint" (Xu Yue, Nanjing University of Posts and Telecommunications), sections 1.1 and 1.2, with SKY130 device data from ngspice. At 4.5 mA and L = 0.15 um it sweeps the width, extracts gm, gd0, Cgs, Cgd, gamma and the kit's gate noise at each point, and evaluates the noise factor of the matched stage against Q_L = 1/(w0 Rs Cgs), once in closed form without and with the gate-coil resistance Rg = w0 Lg / 30, and once by ngspice .noise of the matched stage with the coil loss. The plot and design/pcno.csv are written by that script (tt, 27 C).

![NF against Q_L](doc/img/pcno_nf.png)

The ngspice curve, which alone carries Cgd (a quarter of Cgs here), has its minimum at Q_L = 3.8 (W = 352 um, NF = 0.91 dB). M1 takes the smallest whole number of units within 0.05 dB of that minimum: 300 um as 20 units of three 5 um fingers, at Q_L = 4.4, so that MB and M1S are exactly two units each. The closed form with the customary long-channel gate noise puts its own optimum at Q_L = 2.4, a width that gives 3.3 dB less gain. The specification and the architecture (section 3) expect a gate coil of about 26 nH costing close to 1 dB, which corresponds to Q_L near 8.6 and 150 um. With the kit's noise data the coil loss pulls the optimum lower, so the coil here carries about 4.2 ohm of loss, which costs about 0.35 dB.

The RF_IN pad sits between the off-chip Lg and Cin, so Lg and the pad capacitance form an L-section, and Ls must set a branch resistance above 50 ohm. The script therefore sweeps Ls for each width with the drawn pad's 171 fF on RF_IN and 63 fF of gate wiring (extracted rf_pad and lna_core, tt), and takes the Ls and Lg that present 50 ohm, or the smallest reflection where no exact match exists (the fifth curve). At 300 um that ideal stage, whose drain is a short, needs Ls = 1.45 nH and 8.29 nH of Lg on the board besides the 1 nH bond, and reaches S11 = -12.1 dB and NF = 1.21 dB. With the pad the noise minimum moves to 100 um (1.05 dB), 0.16 dB below the figure at 300 um, and M1 keeps its width, because that difference does not pay for a new replica, sense copy and layout. In the macro, with the cascode node, the snubber and the extracted core, sweeps of the sp bench set Ls to 0.9 nH, which with the 0.3 nH of the VSS_RF pin gives 1.2 nH of degeneration, and Lg to 6.6 nH. The levers tried for the match with the pad in place are given in Design Notes of the LNA Macro, note 1.13.

## 6 Compression

The p1db bench steps a 2.44 GHz tone from -30 dBm in 2 dB steps through the 50 ohm source and Lg. At tt the input 1 dB compression point is -11.65 dBm, and the peak drain current of M1 at that point is 14.5 mA, read as the current of the source coil less the replica's DC share (`signoff sim`, extracted core and bias, 2026-12-24). The row asks for -22 dBm, and the low Q_L of the input network keeps the gate swing small.

## 7 Layout

lna_core, lna_bias and rf_pad are drawn by short Magic scripts (layout/lna_core.tcl, layout/lna_bias.tcl and layout/rf_pad.tcl) that place the kit's generated devices and wire them with plain rectangles and vias, using the few drawing procedures of layout/draw.tcl. `make layout` writes their GDS into build/layout, and `make layout-plots` renders the pictures below. The coils are not drawn. Each block has its own sign-off configuration of kind analog (signoff/lna_core.toml, signoff/lna_bias.toml and signoff/rf_pad.toml), which holds zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match, capacitance extraction and one row on the block alone, and every bench of signoff/lna.toml simulates the extracted netlists of all three.

The matching that the circuit needs is drawn as listed in the following table.

| Block | Devices | Arrangement |
|---|---|---|
| lna_core | M1, MB and M1S | one row of 24 units of 15/0.15 um with a dummy at each end, MB and M1S in the middle (common centroid) |
| lna_core | M2, MBC and M2S | one row of 26 units of 10/0.18 um with a dummy at each end and one on the centre line, MBC and M2S interleaved so that both first moments are zero |
| lna_core | source bus | metal 2 to metal 5 along the M1 row, MB and M1S tapping it at the centroid of M1 where the src pin leaves |
| lna_core | RF path | rf_in to Cin to gate bars that contact every M1 finger at both ends, drain fingers straight to Cout, src on a wide metal 4 and metal 5 neck |
| lna_core | VDD_CORE decoupling | eight MIM units of 30 um and eleven resistor units right of the switches, VSS reached on metal 4 from the array ring and VSS_RF on metal 5 from the snubber return |
| lna_bias | lvt mirror | 87 units of 10/1 um in three rows with dummies, every branch point-symmetric about the centre unit |
| lna_bias | OTA pair and load | ABBA rows with dummies |
| lna_bias | RREF | four segments side by side with a dummy at each end |
| rf_pad | pad and protection | the pad of 54 um on metal 5 with a 50 um passivation opening, the primary pair beside it with each drain column on its own metal 2 strip to a bar beyond the poly, so that no drain metal crosses a gate, every device in its own guard ring |
| rf_pad | clamp | eight units of forty 10 um fingers inside one VSS ring, with the trigger RC and the inverter chain beside them |
| all | substrate and wells | one substrate ground (VSS) with guard rings, n-wells on VDD (and on VSS and VDD_CORE for the pfets of the VSS_RF and VDD_CORE pairs), VSS_RF reaching only MIM bottom plates and n+ or p+ drains |

The following table gives the area of each block from its sign-off run and the sum of its extracted wiring capacitance from run D2, both of 2026-12-25.

| Block | Area | Extracted wiring capacitance |
|---|---|---|
| lna_core | 20640 um2 | 1623 fF |
| lna_bias | 8921 um2 | 1175 fF |
| rf_pad | 25228 um2 | 2002 fF |

![lna_core](doc/img/lna_core_layout.png)

![lna_bias](doc/img/lna_bias_layout.png)

![rf_pad](doc/img/rf_pad_layout.png)

## 8 Use

The project needs the sign-off command `signoff`, installed on the machine, which judges every bench, layout and configuration against the specification. Only a run whose last line is SIGNOFF PASS is signed off. Run D2 of section 4 is `signoff sim`, which prints each row's verdict but is not a sign-off. The sign-off is the `signoff run` of each configuration that .ci/run makes, whose log gives the verdict; the datasheet's section 12 names the last whole run of .ci/run and its verdict. signoff/pending holds the 2 kV HBM goal and the substitution of MOS junctions for the kit's diodes, both under keys of the project's own that no check of signoff reads. ngspice, OpenVAF, Icarus Verilog, Yosys (with read_slang), the OpenROAD flow scripts at $FLOW_HOME, Magic, Netgen and KLayout are used as installed on the machine, and CI installs make, Tcl and gnuplot from Debian's packages where they are missing.

Set-up, layout and the main bench (the whole macro at tt):

    make
    make sim BENCH=system CORNER=tt

Tests of the project's own measurement code:

    make test

The whole sign-off, as CI runs it:

    signoff run signoff/lna.toml
    signoff run signoff/lna_core.toml
    signoff run signoff/lna_bias.toml
    signoff run signoff/rf_pad.toml

Runs too long for CI write their results into doc/: `make mc` (200 mismatch samples of the trim and sense benches), `make crossings` (every bench at the crossing corners), `make source-bus` (sense error against the resistance of the M1 source bus), `make datasheet-plots` (S-parameter, noise, compression and trim curves of the extracted blocks), `make model-records` (the model's curves, two-tone spectrum and intercept), `make stability-span` (the stability factor to 60 GHz with estimated gate resistance) and `make layout-plots` (the layout pictures).

synth/write_spice.tcl types the gate-level SPICE of lna_ctrl from the Yosys netlist, and neither stock writer replaces it. Yosys's write_spice takes the pin order of the Liberty or Verilog cell views rather than that of the kit's SPICE models, leaves the supply pins VPWR, VGND, VPB and VNB unconnected and writes no lna_ctrl subcircuit for the top. OpenROAD's write_cdl maps the cells and supplies correctly, but writes the ports of lna_ctrl in alphabetical order with bus bits as trim[0] and without vdd and vss ports, so either would need its own rewriting step.

Open items, with their reasons, are listed in signoff/pending, which CI prints. Design failures met so far are in doc/design_notes.md, and the findings of the design review with the runs that cover them are in doc/design_review.rst.
