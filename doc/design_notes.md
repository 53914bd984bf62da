# Design Notes of the LNA Macro

Each note records a design failure met while the first whole circuit was built, with its cause and its fix. Figures come from ngspice on schematic transistors, either from scratch decks of one block or from `signoff sim` on the whole macro, as each note says.

## 1 Core

**1.1 The closed-form optimum was a low-gain design.** The closed form with the coil loss put Q_L,opt at 2.4 (M1 about 570 um). A scratch deck of the core at that width gave 11.6 dB of S21 and 2.2 dB of NF, against 17.4 dB and 1.2 dB at 300 um. The closed form leaves out Cgd, which is a quarter of Cgs here. M1 now takes its width from the simulated matched-stage curve of design/pcno.tcl, as the smallest whole number of units within 0.05 dB of that curve's minimum.

**1.2 The gate coil came out at 10.8 nH, not about 26 nH.** The figure of the specification and the architecture (section 3) assumed Q_L near 8.6 (M1 of 150 um). With the kit's noise data the coil loss pulls the optimum down to Q_L of about 3.8, and at 150 um the simulated NF is 0.36 dB worse than at the optimum. The design follows the derivation, so Rg is 5.5 ohm and costs about 0.5 dB, not 1 dB.

**1.3 The sense copy read 8.8% off at ff_cold.** With M2S at one tenth of M2 and its drain at ATEST (0.9 V), M2S had less DIBL than M2, and the M1S drain sat up to 50 mV below the M1 drain. M2S, and MBC for the same reason, are now two tenths of M2. A scratch stand-in then gave an error within 2.4%.

**1.4 The DC drop of Ls cost 5% of the replica ratio.** With gm/Id of about 12 per volt, a few millivolts on the source coil moved the core current against IB by far more than the 1% budgeted. MB now has its source on the top of Ls, like M1S, so the drop is common to M1 and MB.

## 2 Bias

**2.1 The branch switches dropped 0.25 V at ss_cold.** pfet_01v8 switches on the drain side of the lvt mirror have their source about 0.4 V below VDD, so their overdrive was small. They are now pfet_01v8_lvt at L = 0.35 um with 2 um of width per mirror unit, which drops about 50 mV.

**2.2 The reference loop crossed too high.** Without degeneration the OTA crossed unity gain at 17 to 23 MHz with a phase margin of 51 to 61 degrees, worst at ss_cold. 40 kohm of source degeneration on each side of the pair puts the crossing at 5 to 8 MHz with 72 to 76 degrees.

**2.3 The trim reach is tight at ff.** In a 20-sample run at ff_cold two samples took code 0, with an untrimmed error of up to +31.7% against a reach of +35.5%. RREF adds 16.6% to IB there, and the core ratio rises by 4% because the M1 drain sits 25 mV above the MB drain. Both samples still trim within 3%. The fix (aligning the two drain voltages, or an I0/N about 2% lower) is left to the corner polishing, and the case stands on the pending list as trim_reach.

## 3 Control Logic

**3.1 Drive-1 cells gave slow edges.** At ss_cold the sen and en_b rising edges took 1.7 to 2.8 ns into 50 fF. Drive-1 cells are kept out of the mapping, and every edge is now under 0.7 ns.

**3.2 en_b was slow with a buf_2.** en_b gates every branch switch of the bias (about 45 um2 of gate), and a buf_2 rose in 1.1 ns at ss_cold. A buf_4 rises in 0.55 ns.

**3.3 abc chose a low-power cell.** Without restrictions abc picked lpflow_isobufsrc_1 for sen, a cell with an extra supply pin. The lpflow, probe and physical-only cells are kept out of the mapping.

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
