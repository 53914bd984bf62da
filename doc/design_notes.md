# Design Notes of the LNA Macro

Each note records a design failure met while the circuit was built and drawn, with its cause and its fix. Figures come from ngspice on schematic transistors, either from scratch decks of one block or from `signoff sim` on the whole macro, as each note says.

## 1 Core

**1.1 The closed-form optimum was a low-gain design.** The closed form with the coil loss put Q_L,opt at 2.4 (M1 about 570 um). A scratch deck of the core at that width gave 11.6 dB of S21 and 2.2 dB of NF, against 17.4 dB and 1.2 dB at 300 um. The closed form leaves out Cgd, which is a quarter of Cgs here. M1 now takes its width from the simulated matched-stage curve of design/pcno.tcl, as the smallest whole number of units within 0.05 dB of that curve's minimum.

**1.2 The gate coil came out at 10.8 nH, not about 26 nH.** The figure of the specification and the architecture (section 3) assumed Q_L near 8.6 (M1 of 150 um). With the kit's noise data the coil loss pulls the optimum down to Q_L of about 3.8, and at 150 um the simulated NF is 0.36 dB worse than at the optimum. The design follows the derivation, so Rg is 5.5 ohm and costs about 0.5 dB, not 1 dB.

**1.3 The sense copy read 8.8% off at ff_cold.** With M2S at one tenth of M2 and its drain at ATEST (0.9 V), M2S had less DIBL than M2, and the M1S drain sat up to 50 mV below the M1 drain. M2S, and MBC for the same reason, are now two tenths of M2. A scratch stand-in then gave an error within 2.4%.

**1.4 The DC drop of Ls cost 5% of the replica ratio.** With gm/Id of about 12 per volt, a few millivolts on the source coil moved the core current against IB by far more than the 1% budgeted. MB now has its source on the top of Ls, like M1S, so the drop is common to M1 and MB.

**1.5 The stage was only conditionally stable on a real ground.** With 0.3 nH and 50 mohm between the macro's VSS and the board, and the same on the return of Ls, the sp bench gave a stability factor of 0.62 at tt and 0.58 at ff_cold, against 1.05 on an ideal ground. The worst frequencies lay between 3 and 12 GHz, where |S11| is above -0.2 dB and |S22| near 0.8, so a little reverse coupling through the shared ground was enough. Ls and CCAS now return through their own pin (VSS_RF), and a snubber of 100 ohm and 0.3 pF loads the drain above the band. The stability factor is then at least 1.03 at every corner. The snubber first returned to VSS. Once lna_bias was drawn, its extracted 0.57 pF between VDD and VSS gave the VSS pin a second path to the board through the 1 nH VDD bond, and the factor fell to 0.95 at ff_cold and 0.97 at the crossing ss_cold_hv, near 4 GHz. With the snubber on VSS_RF its current no longer moves the bulk of M1 and M2, and the factor is at least 1.039 at every corner and crossing, where the lowest point is the 0.5 GHz end of the sweep and equals about 1/|S22|. Two other cures were tried first and are not used: 10 to 300 ohm in series with the M2 gate left the factor between 0.60 and 0.73, and 400 ohm to 2 kohm across Ld raised it only to 0.75 to 0.85 while it cost gain.

**1.6 The RF_IN pad detuned the input match.** 150 fF on RF_IN took S11 to -4.7 dB at tt. A sweep of the sp bench set Lg to 9 nH and Ls to 0.9 nH, which with the 0.3 nH of the VSS_RF pin makes 1.2 nH of degeneration, and S11 was then at most -11.9 dB at every corner on the schematic. The drawn core moved the match, and a second sweep on the extracted netlist set Lg to 8.2 nH, which leaves S11 at most -11.3 dB at every corner. S21 at tt fell from 17.3 dB to 12.7 dB, of which about 1.3 dB is the snubber and the rest the larger degeneration. The sizing script's ideal stage with the same pad needs 1.58 nH and 11.2 nH, because its drain is a short and it has no cascode node or snubber. With the pad, the noise minimum of the ideal stage moves to 120 to 150 um (1.14 dB), against 1.25 dB at 300 um. M1 keeps its width of 300 um, where the ideal stage still matches to -22.5 dB, because 0.11 dB does not pay for a new replica, sense copy and layout. The choice is open for the next revision of the input network, which adds an on-chip gate coil.

**1.7 The replica drains moved apart from ss to ff.** With M2, MBC and M2S at L = 0.15 um, the M1 drain sat 23 mV below the MB drain at ss_cold and 14 mV above it at ff_cold, and the untrimmed current at ff_cold read +24% (+31.7% with mismatch). M2 works at a Vds near 1.4 V and its replicas near 0.4 to 0.5 V, and the difference in DIBL grows in ff, while the extra width of MBC lowers its Vgs most in ss. At L = 0.25 um with equal density the offset was +15 mV at every corner, within 2 mV. M2, MBC and M2S are now 0.18 um long, and MBC and M2S are three units each, which puts the offset at -4 to -8 mV at the trim point (27 C, 1.8 V) at every corner, and within 11 mV over 1.62 to 1.98 V. The untrimmed current then spans -13.7% to +27.7% over 20 samples at tt, ss_cold and ff_cold, inside the reach of -18.7% to +35.5% with about the same margin at each end, and the mean sense error is +0.4% to +0.7% at every corner (it was -3.0% at ff_cold).

**1.8 The sense copy misses its limit in the tail of its spread.** On the extracted core of the revision before rf_pad the sense error had a sigma of about 3% (200 samples, `make mc`), and one sample of 200 read 10.1% to 11.0% at tt, ss_cold and ff_cold. On the revision with rf_pad the same 200 seeds give at most 9.38% (ss_cold, `make mc`, 2026-12-25), the added devices drawing other mismatch, so the tail is not narrowed by design. At the crossing of ss with 1.98 V and -40 C the worst of 20 samples reads 10.67% (mean -2.3%, sigma 4.3%), because M1 sees 6 mV more drain voltage between 1.62 and 1.98 V through the DIBL of M2, while the M1S drain follows ATEST. A scratch copy with twelve M2S units in place of three moved the mean by +5.3% and left the sigma at 3.7% (ss_cold, 20 samples, schematic), so the spread is the Vt mismatch of M1S, one tenth of M1, and not that of M2S. That was the first of three attempts to narrow the spread. The other two were run on a scratch copy of the schematic with `signoff sim` on 2026-12-24, with 40 fixed-seed samples at each of tt, ss_cold, ff_cold and the crossing ss_cold_hv unless said otherwise.

- Second attempt, a degenerated copy. Four M1S units in place of two, with two res_high_po units of 5.73 by 2.0 um in parallel between their sources and the top of Ls, so that the copy stays one tenth at tt. The sigma fell to 1.1 to 1.6%, but the mean followed the resistor corner and the temperature: -0.1% at tt, -10.6% at ss_cold, +0.7% at ff_cold, +0.3% at ss_cold_hv, -1.7% at ss_hot and +1.9% at the crossing ff_hot_lv. Six M2S units in place of three, to raise the M1S drain, moved the mean by +1.6% to +4.5% and left ss_cold at -9.0% (20 samples at each of the four). The copy then depends on a resistor that M1 does not have, and the kit's resistors move by about 15% between their corners, so the worst case grows. Not used.
- Third attempt, a longer input device. M1, MB and M1S at L = 0.18 um in place of 0.15 um, 20% more gate area. The sigma was 2.3 to 2.7% against 2.5 to 2.9% at 0.15 um over the same corners and sample counts, with the mean at +0.6 to +1.3%. It cost 0.15 dB of NF and 0.4 dB of S21 at tt (sp and noise benches, schematic). A narrowing of 8% still leaves 10% at about 3.5 sigma, so it would not clear a 200-sample run. Not used.

The kit's mismatch model sets the spread. It gives each nfet_01v8 a Vth0 spread of 3.356 mV um and a voff spread of 7 mV um over the square root of the gate area. A scratch deck of one 15/0.15 um unit at ss, -40 C, 0.88 V on the gate and 0.35 V on the drain gave a current spread of 4.05% over 100 seeds, so the two M1S units give 2.9%, as the benches show. M1S has 4.5 um2 of gate, one tenth of the 45 um2 of M1 that the noise derivation sets, and its gm/Id is that of M1 at 4.5 mA. A spread small enough for 10% at four sigma needs about twice that area or a much lower gm/Id, and both move the input match, the noise figure and the power that sections 1.1 and 1.2 derive. The crossing stands on the pending list with its best figure, 10.67%. On the revision with the redrawn pad and the VDD_CORE decoupling the same crossing reads 7.06% in the worst of its 20 samples (`make crossings`, 2026-12-25) and every locked corner at most 7.86% (run D2), without a change to the copy. The netlists gained devices, so the fixed seeds no longer draw the same mismatch, and the tail of about 3% sigma that the 200-sample run showed is not narrowed. The crossing has left the pending list because its row is met there.

**1.9 The stage was only conditionally stable above the old span.** With the stability factor taken from 0.1 to 30 GHz, the stage read 0.816 at 16.7 GHz (ss_cold) and 0.92 to 0.96 at 12.5 to 20 GHz at the other corners, where the input behind the gate coil is almost lossless (|S11| of 0.9987). Once rf_pad was in place its supply and ground junctions moved the dip to 4 to 9 GHz and took it down to 0.43 at tt. Three cures were tried on scratch copies of the sp deck before the one adopted. A series RC from the gate to VSS_RF (25 to 200 ohm with 30 to 100 fF) or from RF_IN to VSS (25 to 100 ohm with 30 to 100 fF) lifted the factor to 0.96 at best and cost up to 4 dB of S11. On-chip decoupling of 5 to 20 pF from VDD_CORE to VSS_RF resonated with the 1 nH VDD_CORE bond near 1.5 GHz, where the factor turned negative. The drain snubber went from 100 ohm and 0.3 pF to 50 ohm and 0.5 pF, four resistor units in place of two and a MIM of 15.8 um in place of 12 um. The factor is then at least 1.0014 at every corner from 0.1 to 30 GHz, and its lowest point is the 0.1 GHz end of the sweep. On the same netlists at tt the change costs 0.71 dB of S21 (12.18 to 11.47 dB) and 0.02 dB of NF (1.28 to 1.30 dB), from scratch copies of the sp and noise runs of 2026-12-24 (extracted core and bias, rf_pad as schematic).

**1.10 Supply and ground junctions of the pad coupled the output into the input.** A diode from VSS to VDD_CORE and a pd2nw from VDD_CORE to VDD, both 900 um2, with 1600 um2 diodes between VSS_RF and VSS, took the stability factor to 0.43 near 4.9 GHz and S21 down by 1.6 dB at tt. The drain supply then reached the substrate and the source return through the junction capacitance and the clamp. VDD_CORE is now joined to VDD both ways and reaches VSS only through the clamp, and the devices between VSS_RF and VSS are 200 um wide, which with the new snubber (note 1.9) keeps the factor above 1.

**1.11 The pad diodes sized for 2 kV did not fit the match.** With the series resistance of the kit's ngspice library (600 and 981 ohm um2 over the area), a pd2nw of 120 um2 and a pw2nd of 150 um2 keep the pad inside 11.7 V at 1.33 A, but they add about 260 fF on RF_IN. The L-section through Lg and the bond can absorb only about 650 fF in all, and the gate branch alone takes about 330 fF (5.1 mS at 2.44 GHz). Three attempts on scratch copies of the sp deck (tt) did not match it: those sizes with Lg from 4 to 8 nH (S11 -5.4 dB at best), the same with Ls from 0.9 to 3 nH (no better, because the real part of the branch falls as Ls rises against the capacitance of the source node), and 80 and 110 um2 (S11 -7.1 dB). The primary pair is now 100 um of junction each (note 4.14), about 107 fF on RF_IN with the gate secondaries at 6 fF (schematic), and Lg is 6 nH with the 1 nH bond.

**1.12 The drawn pad took S11 past its limit.** On the schematic of rf_pad S11 was at most -9.8 dB with Lg at 7 nH. The drawn pad, the primary devices' drain metal over their own gates and the metal 5 strip to the pad add 101 fF on RF_IN (extracted), and S11 then read -7.0 dB at ss_hot. Sweeps of Lg from 6 to 7.5 nH and of Ls from 0.6 to 1.2 nH on the extracted blocks (sp bench, `signoff sim`, 2026-12-24) gave at best -7.57 dB at ff_cold and -7.93 dB at ss_hot and ss_cold with Lg at 6 nH and Ls at 0.9 nH. The s11 row stands on the pending list with that figure. The next step is a pad with less metal over the substrate and primary devices drawn with narrower drain straps, and failing that smaller primary devices and a lower rated level.

**1.13 Neither Ls nor Cin could restore the match with the pad in place.** With a port on the pad node and the pad's own admittance taken off, the extracted gate branch behind the pad is 46.7 - j171.6 ohm at tt, against 77.8 - j215.3 ohm on the schematics. Series L ahead of a shunt C is a low-pass L-section, which reaches 50 ohm only where the branch resistance R is above 50 ohm. Below that the real part seen through Lg is about R/(1 + w C |X|)^2 for a branch R - jX behind a pad of C, 19.1 ohm with the 212.8 fF of the drawn pad, and about 24 ohm (26 ohm less the 3 ohm of the coil's loss) is needed for -10 dB. The levers were tried at tt on the extracted blocks through a scratch copy of the sp bench with each element as a parameter (`signoff sim`, 2026-12-25), and the real part at the pad node is given in the following table.

| Lever | Real part at the pad node | S21 |
|---|---|---|
| none (pad 212.8 fF, Ls 0.9 nH) | 19.1 ohm | 10.89 dB |
| Ls 1.2 nH, 1.5 nH | 19.0 ohm, 18.1 ohm | 9.80 dB, 8.77 dB |
| 40 fF less on the gate | 22.3 ohm | 11.07 dB |
| 60 fF less on the pad | 24.5 ohm | 11.07 dB |
| 60 fF less on the pad, Ls 1.2 nH, 1.5 nH | 24.7 ohm, 23.6 ohm | 9.90 dB, 8.82 dB |
| 60 fF less on the pad, Cin 6 pF (ideal) | 25.5 ohm | 11.24 dB |
| 60 fF less on the pad, 100 fF gate to source | 25.8 ohm | 10.37 dB |
| 60 fF less on the pad, 200 fF and 300 fF gate to source | 26.5 ohm, 26.8 ohm | 9.63 dB, 8.90 dB |

Raising Ls does not raise the real part, because the loss of a source coil with a Q of 10 is multiplied by about fT/f and appears as capacitive reactance at the gate, so |X| grows faster than R (on the schematic the branch went from 64.9 - j197.8 ohm at 0.6 nH to 87.8 - j250.7 ohm at 1.5 nH). A larger Cin would double its bottom plate, which sits on the gate and is about 29 fF of the gate's 50 fF of wiring to VSS, so it would give back more than the 1 ohm of the ideal case. A gate-to-source capacitor lowers |X| but costs 0.7 dB of S21 for each ohm and a half. The pad's own metal was the lever left that costs no gain. The pad and the primary devices' drain straps were redrawn (note 7.2), which took RF_IN from 212.8 fF to 171.2 fF at tt, and with the VDD_CORE decoupling of note 1.14 in place Lg was swept on the extracted blocks (`signoff sim` of the scratch copy, 2026-12-25). The worst S11 over the four corners is given in the following table.

| Lg | 6.27 nH | 6.45 nH | 6.6 nH | 7.0 nH |
|---|---|---|---|---|
| worst S11 over the corners | -8.75 dB (ff_cold) | -9.10 dB (ff_cold) | -9.31 dB (ss_hot) | -8.83 dB (ss_hot) |

Lg is now 6.6 nH, and a part 5% either side (6.27 and 6.93 nH) still meets the row. The real part at the pad node is 21.7 to 22.3 ohm over the corners, so the aim of -10 dB at every corner is not reached. The gate's 50 fF of wiring to VSS, of which the bottom plate of Cin is about 29 fF, is the next lever, for example Cin as stacked MIMs with the middle plate on the gate.

**1.14 The stage oscillated with more ground inductance.** With 0.6 nH on each ground pin in place of 0.3 nH the stability factor fell to 0.666 at tt (7.0 GHz) and 0.585 to 0.727 at the other corners, and with 0.5 nH to 0.686 to 0.833. Runs with one block at a time as schematic showed that only the extracted rf_pad brings the dip, because the 1 nH VDD_CORE bond resonates near 7 GHz with rf_pad's VDD_CORE to VDD pair and its 182 fF of wiring, and the loop returns through the ground pins and Ls to the gate. At ff_cold the factor was also below 1 from 2.6 to 3.4 GHz, where the snubber's current dominates the VSS_RF pin. lna_core now decouples VDD_CORE through two damped branches, 25 ohm with 9.1 pF to VSS and 67 ohm with 5.5 pF to VSS_RF, and gains a vdd_core port. Either branch alone left the factor near 0.95 at ff_cold. The factor is then at least 1.0014 at every corner with 0.3, 0.5 and 0.6 nH, its lowest point being the 0.1 GHz end of the sweep, and at least 1.041 above 0.5 GHz. The branches cost 0.52 to 0.64 dB of S21 and up to 0.06 dB of NF, S12 rises from about -34 to -29 dB, and lna_core grows from 9998 to 20640 um2 (`signoff sim` of the sp and noise benches with `--at l_ground`, extracted, 2026-12-25). Decoupling of VDD to VSS, of VSS to VSS_RF or of VDD_CORE to VDD, CCAS returned to VSS or split, and the snubber returned to VSS or to VDD_CORE read 0.15 to 0.93.

**1.15 The on-chip gate coil variant matches with the shared core.** A scratch copy of the sp bench with ind_05_125 and ind_03_90 in series between rf_pad and Cin, their substrate terminals on VSS and their centre taps open, and the 1 nH bond straight from the 50 ohm port, gives S11 of at most -16.26 dB at tt and at most -15.20 dB over the four corners (ff_cold), with S21 of 9.99 dB at tt and at least 9.20 dB (ss_hot), on the extracted blocks of this revision (`signoff sim`, 2026-12-25). The kit's models put more inductance in the pair than their separate figures, so a second ind_03_90 over-resonates the branch (-7.69 dB at tt, inductive at the pad, on the blocks before the pad was redrawn). The core therefore keeps Cin at 3 pF for both gate networks.

## 2 Bias

**2.1 The branch switches dropped 0.25 V at ss_cold.** pfet_01v8 switches on the drain side of the lvt mirror have their source about 0.4 V below VDD, so their overdrive was small. They are now pfet_01v8_lvt at L = 0.35 um with 2 um of width per mirror unit, which drops about 50 mV.

**2.2 The reference loop crossed too high.** Without degeneration the OTA crossed unity gain at 17 to 23 MHz with a phase margin of 51 to 61 degrees, worst at ss_cold. 40 kohm of source degeneration on each side of the pair puts the crossing at 5 to 8 MHz with 72 to 76 degrees.

**2.3 The trim reach is tight at ff.** In a 20-sample run at ff_cold two samples took code 0, with an untrimmed error of up to +31.7% against a reach of +35.5%. RREF adds 16.6% to IB there, and the core ratio rises by 4% because the M1 drain sits 25 mV above the MB drain. Both samples still trim within 3%. The drain voltages were aligned later (note 1.7), and no sample of the 20 at any corner takes code 0 or 15 since then.

## 3 Control Logic

**3.1 Drive-1 cells gave slow edges.** At ss_cold the sen and en_b rising edges took 1.7 to 2.8 ns into 50 fF. Drive-1 cells are kept out of the mapping, and every edge is now under 0.7 ns.

**3.2 en_b was slow with a buf_2.** en_b gates every branch switch of the bias (about 45 um2 of gate), and a buf_2 rose in 1.1 ns at ss_cold. A buf_4 rises in 0.55 ns.

**3.3 abc chose a low-power cell.** Without restrictions abc picked lpflow_isobufsrc_1 for sen, a cell with an extra supply pin. The lpflow, probe and physical-only cells are kept out of the mapping.

**3.4 The flow buffered the ports with a delay cell.** Left to choose, the stock flow's buffer_ports put clkdlybuf4s15_1 on every port of lna_ctrl, which left 1.35 ns of setup slack at the slow corner. The flow now names buf_2 for the port buffers, and the slack is 2.21 ns.

## 4 Benches

**4.1 A temperature set in a sourced script was ignored.** `option temp=27` takes effect in a deck's own control section but not inside a script run with `source`. The trim script now uses `set temp = 27`, and its test checks the code chosen on a table that moves with temperature.

**4.2 The trim bits stayed at 1.8 V at the 1.62 V corners.** The trim script left the bit sources at the search supply, 0.18 V above VDD at the gate inputs. The bits now follow the corner's VDD when the corner is restored.

**4.3 The control cells had no schematic in `signoff run`.** lna_ctrl inherited the library's schematic pattern (spice/lna_ctrl.spice), which does not exist, and the loop bench stopped with an error in a whole run while `signoff sim` had passed. The configuration now names the generated netlist as the schematic of lna_ctrl.

**4.4 The gate coil pulled in a second copy of the coil subcircuit.** coil_gate was built on coil, and as a cell of its own it brought coil into the deck a second time. coil_gate is now written out in full.

**4.5 The system transient took 10 ps steps over the whole wake-up.** The time step of the RF window held for the microseconds before it. A repeating PWL source now forces a time point every 10 ps inside the RF window only, and the run takes about 45 s.

**4.6 An average past the end of a transient read zero.** ngspice returns 0 for an `avg` measure whose window runs past the last time point. The supply and tone scripts check the window against the transient before they measure.

**4.7 Trapezoidal ringing hid the power-down current.** Point-to-point ringing of about 0.5 uA sat on the supply and ATEST currents in power-down, a hundred times the leakage. The power bench integrates with Gear.

**4.8 Smaller ngspice traps.** The `temp` instance parameter of a resistor gave a wrong temperature, so the noise source resistor is held at 290 K through `dtemp`. A `meas ... when` on an S-parameter vector crashes ngspice, `db(0)` is an error, and a failed noise analysis leaves the old noise plot current. The RF scripts are written around these, and their tests include a stale noise plot and an unset value, which must both stop the run. A Tcl regular expression with `\b` matched a backspace, not a word boundary, so the trim search missed ngspice error lines until it used `\y`.

**4.9 The double-injection script took a positive-feedback loop for a reversed probe.** Its first cut rejected a loop with positive feedback as a reversed current probe. The script now decides the feedback sign from the voltage-injection run alone.

**4.10 The trim command bench had no gate coil.** A command bench receives only the cells it lists, so coil_gate was undefined in the deck that trim/trim_search.tcl writes. That deck now ends rf_in in a plain 50 ohm resistor, which draws no DC current and leaves the trim unchanged.

**4.11 Scratch decks ran in another ngspice mode than signoff.** signoff starts ngspice with `ngbehavior=hsa`, and the scratch headers used while the bias was designed did not. A 15/0.15 um nfet drew 219 uA in one mode and 190 uA in the other at the same bias. RREF was set in the plain mode, and IB at code 8 reads 467.3 uA under signoff against 467.7 uA, so the setting stands. Later scratch work must use signoff's start-up file.

**4.12 A residue of core current made a sense error.** With the bond inductors in the fixture, the known-answer test of the supply script left picoamperes of VDD_CORE current in its idle window, and the script computed a sense error for a core that was off. The script now leaves the error unset below 1 uA of core current.

**4.13 The branch impedance of the sizing script is not linear in Ls.** The first cut of the pad derivation took the branch impedance as linear in Ls from two runs, and its solution for Ls jumped between passes at 250 um. The real part rises to a maximum near 2 nH and then falls. The script now sweeps Ls in steps of 25 pH in one ngspice run for each width and takes the first crossing of the match condition, or the smallest reflection where the pad allows no exact match.

**4.14 The kit's junction diodes could not be simulated in the macro.** The sign-off model set gives diode_pw2nd_05v5 and diode_pd2nw_05v5 a series resistance of 981e-12 and 600e-12 ohm over the area in um2, a factor of 1e12 below the kit's own ngspice library, where 100 um2 of pw2nd drops 14.0 V at 1.33 A against 0.99 V. With that resistance ngspice loses several uA of KCL at any node away from ground. A pd2nw on the M1 gate put the gate 80 mV above vb through RG (core current 7.9 mA at code 0), pd2nw diodes between VDD and VDD_CORE stopped every transient on a time step too small at VDD, and the pw2nd diodes left the p1db and model transients stopping at random corners (ss_cold), where removing any one diode let the run pass. No ngspice option tried (gmin, rshunt, abstol, reltol, KLU, Gear, trtol) helped. Every junction of rf_pad is now the drain of a MOS device held off, and no kit diode subcircuit is used. The MOS junction models carry no series resistance either, so the HBM figures leave out the spreading resistance of the junctions (datasheet, ESD section).

**4.15 The trim search spent most of its time failing direct Newton.** Every code's operating point ran past the Newton limit and finished in gmin stepping, with a new matrix ordering each time, which cost about 27 s a search in every bench and sample. The search now goes straight to gmin stepping with KLU, in 8 s and with the same currents to ten digits. Inside a sourced script `option` is ignored and `unset klu` crashes ngspice 45, so trim.ngs sets the variables and then sets them back, which keeps the noise analyses on the default solver.

**4.16 The system bench packed four time points into every 10 ps.** After each breakpoint ngspice restarts at a tenth of the gap, so the 10 ps grid of note 4.5 put points 1 to 4 ps apart. A 20 ps grid puts them at most 8 ps apart with a third fewer iterations, and moves the gain by 0.028 dB (a 5 ps grid reads 0.010 dB above the old figure). With KLU for every transient, `make sim BENCH=system CORNER=tt` takes 81 s against 3 min 19 s. The extracted rf_pad has 567 one-finger devices where its schematic has 22, which makes each iteration of the macro several times dearer than before the pad.

**4.17 The record decks left out the RF_IN bond.** The S-parameter, noise and compression decks of `make datasheet-plots` ended the gate coil on rf_in, past the fixture's 1 nH bond, and the model record decks had no bond at all, while the benches and the model's characterisation carry it. On this revision the curves then read a worst S11 of -7.41 dB at ff_cold against -9.34 dB from the sp bench. The decks now end the coil on rf_bond, or add the bond themselves, and the records were run again.

**4.18 The records judged their own figures.** The sweeps outside CI read signoff's configurations with a TOML reader of their own, scheduled several signoff runs, parsed the printed row lines and compared figures with the rows' limits, about 3,300 lines of Tcl that did again what the sign-off command does. Each record is now one `signoff sim` run on a scratch configuration that includes the macro's own, and its page quotes signoff's row table and computes only spreads, worst samples and differences from spec/values.csv. Figures that no row holds (the trim code, the drain voltages, the crossings' trim codes, the stability factor beyond the locked span) are stretch rows without a limit in those scratch configurations. Three things of signoff show on the pages. A single run gives one verdict per row over all its corners and --at settings, so per-corner verdicts are gone. A row without a limit names its first sample as its worst, so the mismatch page keeps its own rule for the worst sample of those rows. Every row of a run that holds any schematic cell reads "on the schematic", so the pages name the extracted cells from the run's netlists folder. ngspice raises a zero resistor to 1e-12 ohm, with which the stability span found no operating point at ff_cold, so its comparison case scales the gate resistors to 1e-3 of the estimate.

**4.19 The wake figure is a first crossing.** The system bench's wake_us is the first upward crossing of 90% of the settled VDD_CORE current, and the README and the design review had quoted it as the time the macro takes to wake. The current runs on past that point. A scratch copy of the system bench that also read the peak current, the last crossings of 90% and 110% of the final current, and VB, VCAS and the M1 gate (`signoff sim` at the four corners, extracted lna_core, lna_bias and rf_pad, 2026-12-25) gave the first crossing 0.33 to 0.57 us after PD fell, a peak of 11.87 mA (ss_cold) to 20.58 mA (ff_cold), 2.57 to 4.42 times the final current, 0.38 to 0.61 us after PD fell, and the current within 10% of its final value from 0.82 us (ff_cold) to 1.13 us (ss_cold) on. At tt the peak was 16.61 mA, 3.70 times the final 4.49 mA. VB reached 90% of its final value about 1 ns after PD fell and VCAS only 0.35 to 0.59 us after, so M1 is biased before its cascode is. The M1 gate, which reaches VB through RG, rose to 1.04 to 1.22 V against its final 0.80 to 0.89 V, and M1 conducts far above its bias until the gate relaxes through RG. What lifts the gate above VB, most likely the gate-drain capacitance of M1 as the cascode node rises with VCAS, was not traced. No row sets a wake time, and the function rows read the gain 3 us after PD falls, so the circuit is unchanged, and the README, the datasheet and the design review now give the first crossing together with the overshoot.

## 5 Layout

**5.1 Magic's commands were not found inside a namespace.** Magic printed only "Error parsing" while the layout procedures called `box` from inside their own namespace. The procedures call `magic::box` and `magic::label`.

**5.2 The generator moves a device with its gate contacted on one side.** The device is centred on its outline, so the channel moved 0.18 um (pfet) or 0.155 um (nfet) against the placement, which gave 730 metal 1 spacing errors. The placement procedure adds the offset back.

**5.3 Port labels missed their metal.** The gate lines of the trim switches covered only the source columns, so the tsel_b0 and tsel_b1 labels sat off metal and LVS refused the ports. The lines now span every column.

**5.4 Via pads made metal 2 notches.** Pads of one net 0.11 um apart on 0.3 um tracks broke met2.2. The tracks are 0.4 um wide.

**5.5 The lvt array was too far from its n-taps.** 116 p-diffusion points lay more than 15 um from an n-tap (LU.3). n-tap strips now run between the rows of the mirror array, whose pitch went from 12.0 to 12.5 um.

**5.6 The generator's width is per finger.** The first core placed units with w of 15 and 10 um, which the generator took as the width of each finger. The units are placed with w of 5 um and nf of 3 (M1 row) or 2 (M2 row).

**5.7 The M1 fingers were fed from one end.** The generator contacts alternate fingers at alternate ends, so each 5 um finger of M1 had its gate resistance from one end only. A poly bar with a contact on every finger now feeds each finger from both ends. Contacts are added only where the generator has none, because doubled contacts broke the mcon spacing.

**5.8 Small metal 1 heads and MIM spacing.** The bare gate heads of M2 and of the switches broke the metal 1 area rule (met1.6) and got bars and patches. The snubber capacitor sat too close to Cout, and the vcas via stack too close to CCAS (capm.11), so both were moved.

**5.9 Two shorts of the script.** The switch loop reused the variable of the ring edge, so a locali strap ran through every M2 gate bar and shorted vcas and sense_gate to VSS. The snubber's metal 4 touched the bottom-plate strip of its capacitor. The variable was renamed and the metal 4 rerouted. Both were found by LVS.

**5.10 The middle units split the cascode node.** MB, M1S, MBC and M2S in the middle of the rows cut the cascode node into a left and a right half. A metal 4 bar over the gap joins every strap.

**5.11 The first extraction was unstable.** The stability factor of the first extracted core was 0.937 at tt. Inside the M2 fingers drn coupled to the cascode node by 52 fF, which bypasses the cascode. The M2 columns are drawn in locali with metal 1 only where a via lands, and the tracks are further apart, which brought the coupling to 21 fF. A drain plate that coupled drn to vb, atest and sense_gate was replaced by narrow fingers up to Cout.

**5.12 MIMs over 30 um and short resistor bodies.** The MIM generator stops at 30 um a side, so CCAS, Cin and Cout are two units each of the same total area and perimeter. Magic refuses a high-resistance body under 0.6 um (poly.1a), so the snubber resistor is two parallel 5.73 by 2.3 um units.

**5.13 Three MBC and M2S units cannot be mirrored.** Once MBC and M2S became three units each (note 1.7), no mirror image of the middle of the M2 row could centre them. A dummy now sits on the centre line, with M2S at -3, 1 and 2 pitches and MBC at -2, -1 and 3, so both first moments are zero. The M2S gates then lie between MBC gates, so they are joined on metal 4, and two drain fingers of Cout that crossed that line over the middle were shortened, because they land on no drain stack.

**5.14 The snubber's return strap ran through the resistor row.** With four snubber resistor units the row reached past the left edge of the larger snubber MIM, and the VSS_RF strap from its bottom plate crossed the metal 3 of a resistor stack on drn, which LVS reported as drn shorted to vss_rf. The strap now passes left of the whole row.

## 6 Behavioural Model

**6.1 The pin's reactance has no series L and C.** The first characterisation fitted the input network as a series R, L and C to the pin impedance at 2.34, 2.44 and 2.54 GHz, with the reactance exact at 2.44 GHz and its slope from the points either side. At tt the reactance was -128 ohm with a slope of 6.4 nH (ohm per rad/s), below the 8.4 nH that a lone capacitor of that reactance gives, so the fit asked for a negative inductance. Taking the RF_IN pad's current off the pin current moved the reactance to -177 ohm with a slope of 7.6 nH, still below the 11.5 nH of a capacitor. Cin and the gate's own capacitance to the substrate sit in front of Cgs, so the network is not a plain series circuit. The inductance is now the degeneration that M1 sees, read from the voltage and current of the source coil in the same run (1.15 nH at tt, the coil and the VSS_RF pin), and the capacitance follows from the reactance at 2.44 GHz. The fit is exact at 2.44 GHz and the model's S21 lies 0.08 to 0.12 dB below the transistors' at the four corners.

**6.2 The two-tone run needs a fixed time step.** The first long two-tone record of the model used 5 ps steps, and its spectrum floor lay only about 97 dB below the tones, which moved the intercept at -45 dBm a tone by about 1.3 dB. The record now takes fixed 1 ps steps and fails if a step strays, which puts the floor 161 dB below the tones. The bench's 100 ns run at -30 dBm a tone agrees with the long record within 0.01 dB, so it keeps its 5 ps steps.

**6.3 The load coil's return left no parallel L and C at the drain.** Once VDD_CORE was decoupled through two damped branches (note 1.14), the load coil reached ground through the resistance of that decoupling and the VDD_CORE bond as well as its own loss. With the planted slip of Ld typed as 0.6 nH, the drain read a susceptance of -0.0266 S with a slope of 1.2e-13 S s at tt, where a parallel L and C needs a slope of at least 1.7e-12 S s for that susceptance, so the characterisation stopped without a figure, and CI on the revision before this note failed because the fault moved no row from pass to fail. The drain is now g_tank and c_tank beside the load coil's branch, l_tank in series with r_tank. The branch is read from the load coil's own voltage and current at 2.44 GHz and g_tank and c_tank are what the drain holds beside it, so the fit no longer uses the slope across the band. At tt r_tank is 21.30 ohm, of which 9.20 ohm is the coil's own loss, the model's S21 lies 0.05 dB from the transistors' and the slip gives 3.97 dB against the 8 dB of the model_gain row (`signoff sim` of the model bench at tt on scratch copies with and without the slip, 2026-12-25). With the slip at ff_cold the drain beside the coil branch then read -0.86 mS, which no passive element gives, and the characterisation stopped again on a conductance that was not positive (CI on a clean clone, 2026-12-25). g_tank may now be negative, the drain as a whole must still take power, and the tank noise is 4kT g_tank only where g_tank is positive. The slip then gives 3.96 dB at ff_cold. OpenVAF compiled max(g_tank, 0), with an integer 0, into a model whose S21 read 40.8 dB in place of 6.1 dB in a plain sp deck of one card, and max(g_tank, 0.0) gives 6.1 dB, so the model writes real constants.

## 7 Pad and Protection

**7.1 The pad leaked 10.6 uA at the hot crossing.** At ff, 1.98 V and 85 C a pfet_01v8 of 0.15 um leaks about 44 nA/um with its gate on its source, against 0.15 nA/um at 0.18 um. The primary pfet from VDD to RF_IN (150 um) drew 6.52 uA and the off pfets of inverter stages 1 and 3 drew 0.15 and 3.79 uA, while the whole 3.2 mm clamp drew 8 nA. The three pfets are now 0.18 um long, and the chain pfets a quarter wider, which holds their drive. rf_pad's leakage bench reads 0.047 uA at that crossing and the macro's pd_current 0.598 uA, against 0.55 uA before rf_pad existed (`signoff sim` with a scratch corner ff_hot_hv, extracted, 2026-12-25).

**7.2 The metal on RF_IN was mostly not the pad.** Of the 101 fF of extracted wiring on RF_IN, the kit device's full-length metal 1 on every drain column beside the source columns coupled about 4 fF a column to the rails, and a metal 2 to metal 5 plate over the primary devices' gates added more. Each drain column now leaves on its own metal 2 strip to a bar beyond the poly, no drain metal crosses a gate finger, and the pad is 54 um on metal 5 with a 50 um opening. RF_IN then carries 171.2 fF at tt (110.5 fF of devices and 60.8 fF of wiring) and 160.0 to 182.8 fF over the corners, of which about 28 fF is local interconnect inside the kit device. 150 fF would need other devices: the primary nfet alone is 68 fF per 100 um at 0 V, and a thick-oxide nfet 53 fF.

**7.3 The clamp rang with the VDD bond as it let go.** At ss_cold the supply ramp bench took 690 s against 52 s at tt. From 1.15 to 1.87 us the extracted clamp's gate oscillated near 400 MHz and VDD swung from 0.8 to 3.37 V against the board ground, because the last inverter's 40 um pull-down cut 0.9 A of clamp current in a few ns and the 1 nH bond kicked VDD back above the trigger point. The schematic released smoothly. That pull-down is now 5 um, so the clamp lets go over tens of ns. The four corners of the supply ramp bench then run in 51 s together, the clamp draws at most 0.0008 uA 10 us after the ramp, and the HBM rows hold (largest oxide 4.63 V at ss_cold, `signoff sim`, extracted, 2026-12-25). No row reads the VDD excursion itself. A scratch copy of the bench at ss_cold with the 5 um pull-down put the peak of VDD at 1.657 V. Widening the first inverter for a faster zap response made the ff_cold ramp run past 30 minutes and was taken back.

**7.4 Gate-driven primary devices did not reach 2 kV.** With the primary nfet's gate on the clamp gate and the pfet's on the inverted drive, so that their channels carry the zap, the eight zaps at 2 kV (tt, scratch copy of the hbm deck on a hand-edited copy of the extracted netlist, gate wiring not drawn) gave a worst oxide of 6.66 V against 7.08 V, and raised the M1 gate oxide from 3.91 V to 4.56 V, because the pfet's own oxide then stands off the pad voltage. At 1 kV the pad's oxide fell from 4.56 V to 4.35 V and the M1 gate rose from 3.50 V to 3.98 V. The lever adds no capacitance on RF_IN (171.0 fF). It is not used. A variant with the nfet gate driven alone reached 6.60 V with the M1 gate unchanged.


**7.5 The schematic of rf_pad is no guide to its HBM figures.** On the schematic a +1 kV zap against VSS at tt put 14.9 V between the pad and VSS, against 4.52 V on the extracted block. The cause was not found. The HBM rows are read on the extracted block only, as every bench of the macro is.

**7.6 The VDD_CORE pair sets the supply sequence.** No document said that VDD and VDD_CORE must rise together, though the pfet pair of rf_pad that joins them both ways (400 um each, gate and well on one supply) is on, with a forward-biased drain junction, whenever one supply is up and the other is held near 0 V. A scratch copy of the supply ramp bench at tt that ramped one supply in 1 us and the other in 1 us from 10 us on, both from the datasheet's source of 0.2 ohm with 1 nF and a 1 nH bond (`signoff sim`, extracted lna_core, lna_bias and rf_pad, 2026-12-25), read 428.6 mA from the VDD source into the VDD_CORE source from 8 to 9 us with VDD first, the VDD_CORE pin at 85 mV, and 427.9 mA the other way with VDD_CORE first, the VDD pin at 86 mV. Other corners and faster ramps were not run. The pair stays, because it is the only discharge path of VDD_CORE (note 1.10), and with both supplies ramped together in 1 us, as the supply_ramp bench does, every row holds. The README and the datasheet now state the supply sequence: both together, each ramp 1 us or longer.
