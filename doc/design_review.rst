=================================
Design Review of the LNA Macro
=================================

1 Findings
==========

The architecture of the macro was reviewed before design work began, a second review of it added one case later, a review of the first whole circuit added three cases that lie between the macro and its package (G1 to G3), and a review of the drawn macro and of the pad and protection plan added H1 and E1 to E4. E3 belongs to the on-chip gate coil variant, which is not built yet. A review of the drawn pad added J1 to J4, and a review of the revised pad and variant plan added K1 to K4, of which K1 and K2 belong to the variant. The table gives each finding with its severity, the fix that the circuit carries, and the row or run that covers it. Results are from ``signoff sim`` on the extracted netlists of lna_core, lna_bias and (for H1, E1 to E4, J and K) rf_pad, 2026-12-24 and, for J1 to J4, K3 and K4, run D2 of the datasheet on 2026-12-25, at every corner of the row and, where the row asks for it, over 20 fixed-seed mismatch samples. Longer runs are named where they are used.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - A plain diode for MB puts the M1 drain at VB, and VCAS then needs about 2 V against a 1.62 V supply. The copy feeding the stack falls into triode and the M1 drain follows VDD, which moves the core current by 5 to 9%.
     - serious
     - MB under MBC, a low-voltage cascode replica with its diode taken from the MBC drain, so M1 and MB share a drain voltage near 0.35 to 0.45 V. VCAS comes from its own diode at 1.2 to 1.26 V.
     - trim row over 1.62, 1.8 and 1.98 V, with the M1 and MB drain voltages printed
     - met, worst error 1.74% after trim over 20 samples (run D2) and 2.30% over 200 (``make mc``, 2026-12-25). The lowest M1 drain at ss_cold is 0.303 V over 200 samples.
   * - R2
     - At ss with mismatch the untrimmed current sits below the low end of the trim reach, so code 15 still leaves -7.5%.
     - serious
     - Untrimmed current centred high (+3.4% at tt, code 8), MB of two 15/0.15 um units, and a pass device and base branch of 10/1 um units (60 and 450 um2).
     - trim row, 20 samples at tt, ss_cold and ff_cold, with the chosen code printed
     - met. Codes 10 to 13 at ss_cold and 2 to 4 at ff_cold over 20 samples, and no sample of 200 at code 0 or 15.
   * - R3
     - A sense copy one tenth of M1 has 2.3 to 2.7% of current mismatch at one sigma, and with the systematic terms one of 20 samples breaks 10% with a chance of 50 to 70%.
     - serious
     - M1S has its source on the top of Ls and its gate on VB. M2S (and MBC) are two tenths of M2, so the M1S drain follows the M1 drain with ATEST at 0.9 V.
     - sense row, 20 samples at every corner
     - met, worst 7.86% at ss_cold (sample 3 of 20, run D2). Over 200 samples (``make mc``, 2026-12-25) the worst is 9.38% at ss_cold, where on the revision before rf_pad one sample of 200 exceeded 10% at each of tt, ss_cold and ff_cold. The crossing of ss at 1.98 V and -40 C read 10.67% on the previous revision and reads 7.06% on this one (``make crossings``, 2026-12-25), with the same seeds drawing on netlists that gained devices, so it has left the pending list without a change to the copy (Design Notes of the LNA Macro, note 1.8).
   * - R4
     - A rule that power-down opens every switch leaves the VB and VCAS pull-downs and the gate-line pull-up open, and M1 keeps about 4.5 mA in power-down.
     - serious
     - A table of each switch in normal, test and power-down modes, decoded by lna_ctrl with PD dominant.
     - logic_bench and logic_reset rows, the project row pd_current, and the system bench, which starts every corner in power-down
     - pd_current met, 0.041 uA at ss_hot with rf_pad in place (run D2). In the system bench the core current first crossed 90% of its final value 0.33 to 0.57 us after PD fell (run D2), then overshot to several times that value before it settled (Design Notes of the LNA Macro, note 4.19). logic_bench and logic_reset met, with no failure and no unknown output in Icarus.
   * - R5
     - An L and C break at the high-impedance OTA output moves the dominant pole, and a Miller path bypasses the break, so the margin reads wrong.
     - serious
     - Double injection between the OTA output and the mirror gate line, which lna_macro keeps apart for the loop bench, with every load in place.
     - bias_loop row
     - met, 70.6 to 74.6 degrees with the extracted bias.
   * - R6
     - With VCAS from a diode stack of 1 to 4 kohm, the M2 source looks inductive, and through Cgd of M1 Re(Zin) turns negative.
     - serious
     - CCAS, a 2 pF MIM on the M2 gate inside lna_core.
     - project row mu, and the s11, s21 and nf rows
     - met with the package model of G1, mu at least 1.044 from 0.5 to 12 GHz and S11 at most -11.3 dB.
   * - R7
     - Setting the gain by a small Cout raises the drain impedance to kilohms, and compression fails by tens of dB.
     - serious
     - Cout is a 2 pF DC block into the 50 ohm load, and the gain stays near 17 dB.
     - ip1db row, with the peak drain current printed
     - met, -11.65 dBm at tt with 14.5 mA of peak drain current.
   * - R8
     - Complementary switches on the M2S gate can both conduct at a TM edge and pull VCAS.
     - minor
     - The M2S gate is fed from CCAS through 20 kohm.
     - system bench, largest VCAS disturbance at the TM edges
     - 17 to 21 mV on a VCAS of 1.18 to 1.26 V.
   * - R9
     - Trim units of 0.42 um2 give a code 7 to 8 step with a sigma of half an LSB.
     - minor
     - Units of 10 um2.
     - trim row
     - met. A scratch run of the bias over 20 samples gave a code 7 to 8 step of 15.2 uA with a sigma of 0.9 uA.
   * - R10
     - Code 7.5 does not exist, so the untrimmed state was undefined.
     - minor
     - Code 8 is the untrimmed state.
     - trim_untrimmed row, reported
     - -13.6% to +22.0% over the three corners and their 20 samples, -16.5% to +28.0% over 200.
   * - S1
     - No row fails if the M2S gate pull-down is missing, so that the gate stays near VCAS after TM goes high and low and ATEST sinks about 0.45 mA in normal mode, or if the OTA tail stays on with PD high.
     - serious
     - Project rows at every corner on the ATEST current at 0.9 V in normal mode after test mode (atest_normal, at most 1 uA), on the ATEST current in power-down (atest_pd, at most 1 uA), and on the supply current in power-down (pd_current, at most 1 uA), all measured in one transient of the power bench.
     - the three rows, and the planted fault that removes the M2S gate pull-down
     - met, at most 0.0008 uA on ATEST and 0.029 uA in power-down. With the pull-down left out of the schematic and the layout, atest_normal reads 466.5 uA. A scratch copy with the OTA tail left on read 3.1 to 4.2 uA of power-down current.
   * - G1
     - Every bench tied the macro's VSS to an ideal ground. With 0.1 nH between VSS and the board the stability factor fell from 1.036 to 0.82 at tt, with 0.3 nH to 0.38, and S11 degraded to -10.8 dB at ff_cold.
     - serious
     - The RF benches carry a package model: 0.3 nH and 50 mohm on each ground pin, 1 nH bonds on VDD and VDD_CORE with 1 nF on the board. Ls and CCAS return through their own pin VSS_RF, and a 100 ohm and 0.3 pF snubber loads the drain above the band. A damping resistor in the M2 gate and a resistor across Ld were tried and did not serve (design notes 1.5).
     - project row mu on the sp bench with the package model, every corner, and the s21, s11 and nf rows
     - met on the extracted core with the package model: stability factor at least 1.044 (ff_cold) at every corner and at the crossings, S11 at most -11.3 dB, S21 at least 11.5 dB, NF at most 1.82 dB. With 0.5 nH on both ground pins the factor falls to 0.86 at ff_cold, outside the stated model.
   * - G2
     - RF_IN sits between the off-chip Lg and Cin. 100 fF there took S11 to -7.0 dB at tt and -6.8 dB at ss_hot, and 200 fF to -3.4 dB.
     - serious
     - The sp, noise, p1db and system benches and design/pcno.tcl place 150 fF on RF_IN. Lg is 8.2 nH and Ls 0.9 nH (1.2 nH with the VSS_RF pin), from sweeps of the sp bench with the pad on the schematic and then on the extracted core. The sizing script derives the pad match of the ideal stage beside the old curves.
     - s11, s21 and nf rows with the pad, every corner
     - met on the extracted core with 150 fF on RF_IN: S11 at most -11.3 dB (ff_cold), S21 at least 11.5 dB (ss_hot), NF at most 1.82 dB (ss_hot).
   * - G3
     - M1, MB and M1S share the source bus, which carries 5.4 mA. 0.3 ohm between the M1 sources and the MB and M1S taps moved the worst ff_cold sense error by about 2 points.
     - serious once drawn
     - MB and M1S sit in the middle of the M1 row, where the src pin leaves the bus, so their sources tap the bus at the centroid of M1. By a hand estimate from the drawn bus the M1 sources sit about 0.1 mV above the taps on average, because capacitance extraction gives no resistance. The replica and sense drains were also aligned with the M1 drain (design notes 1.7), which centres the sense error.
     - a sense run at ff_cold, 20 samples, with 0.3 ohm placed each way in a scratch copy (``make source-bus``), and the sense row on the extracted core
     - With 0.3 ohm either way the mean sense error at ff_cold moves from +0.45% to +2.59% and -1.67%, and the worst of 20 samples from 5.35% to 7.54% and 6.63%, the sense row being met in all three cases (schematic, Sense Error Against the Source Bus Resistance, run of 2026-12-25 on this revision). On the extracted core the sense row is met at every corner (worst 9.79% at ss_cold).
   * - H1
     - The stability factor was checked only from 0.5 to 12 GHz. From 0.1 to 30 GHz it fell to 0.816 at 16.7 GHz (ss_cold), where the input behind the gate coil is almost lossless, and M1 still has gain there.
     - serious
     - The mu row runs from 0.1 to 30 GHz. The drain snubber is 50 ohm and 0.5 pF in place of 100 ohm and 0.3 pF, which costs 0.71 dB of S21 and 0.02 dB of NF at tt. Input RC networks and on-chip decoupling of VDD_CORE were tried and did not serve (design notes 1.9).
     - project row mu, every corner, with the package model and rf_pad in place
     - met, at least 1.0014 from 0.1 to 30 GHz at every corner (lowest at the 0.1 GHz end), with rf_pad in place. To 60 GHz with the estimated gate resistance the factor stays at least 1.001 (Stability to 60 GHz with Estimated Gate Resistance).
   * - E1
     - The kit's pad diodes need about 1200 and 850 um2 to hold 2 V at 1.33 A, about 2 pF, while the L-section through Lg absorbs at most about 650 fF.
     - serious
     - Two-stage network in rf_pad: a primary pair at the pad, Cin as the series element and a small secondary pair on the M1 gate. The junctions are MOS drains, because the sign-off models made the kit's diodes unusable in transients (design notes 4.14). The primary pair is sized to the match, so the macro is rated 1 kV, and 2 kV stands on the pending list after three recorded attempts (design notes 1.11).
     - project rows hbm_oxide, hbm_junction and hbm_gate, the s11 row, and the planted fault that leaves out the gate's pull-down device
     - rated 1 kV: every oxide and every junction within 4.63 V over the four corners (extracted, run D2). At 2 kV the M1 gate holds (3.32 V in the -2 kV zap against VSS_RF) but the pad devices reach 7.08 V, which stands on the pending list. The s11 row is met with the redrawn pad (J1).
   * - E2
     - VDD_CORE and VSS_RF had no discharge path, so a zap from RF_IN to VSS_RF returned through the M1 source junction and one to VDD_CORE waited for the breakdown of the M2 drain.
     - serious
     - rf_pad joins VSS_RF to VSS both ways and VDD_CORE to VDD both ways, and the RC-triggered clamp (3.2 mm) joins VDD to VSS. A path from VSS to VDD_CORE coupled the drain supply into the substrate and was left out (design notes 1.10).
     - HBM bench against VSS, VSS_RF, VDD and VDD_CORE in both polarities, the mu row with the ground devices in place, the supply ramp rows and the pd_current row
     - met at the rated 1 kV against all four pins (4.45 to 4.63 V of oxide at worst over the corners, run D2). The clamp draws at most 0.0008 uA 10 us after a 1 us supply ramp at every corner, and the macro's power-down current is at most 0.041 uA at the locked corners.
   * - E4
     - The kit's MOS model has no gate resistance, so a stability dip between the fT of M1 (about 30 GHz) and fmax would pass a row that ends at 30 GHz.
     - serious
     - A sweep outside CI runs mu to 60 GHz with the gate resistance of M1 and M2 estimated from the drawn fingers (3.6 and 15.2 ohm per array) in series, in a scratch copy.
     - ``make stability-span`` (Stability to 60 GHz with Estimated Gate Resistance)
     - met on the schematic with estimated gate resistance of 3.6 ohm (M1) and 15.2 ohm (M2), mu at least 1.001 from 0.1 to 60 GHz at every corner, run of 2026-12-25 on this revision.
   * - J1
     - The drawn pad put 101 fF of metal on RF_IN beside 111 fF of devices, and S11 read -7.57 dB at ff_cold on the extracted blocks. The gate branch behind the pad is about 47 - j172 ohm, and a series L ahead of a shunt C reaches 50 ohm only where the branch resistance exceeds 50 ohm, so no Lg passed the row.
     - serious
     - The pad is 54 um on metal 5 and no drain metal of the primary devices crosses their gates, which takes RF_IN from 212.8 fF to 171.2 fF at tt. Lg is 6.6 nH. Ls, Cin and a gate-to-source capacitor were tried and left, because each raised |X| with R or cost S21 (Design Notes of the LNA Macro, note 1.13).
     - s11 row, every corner, and a sweep of Lg 5% either side
     - met, S11 at most -9.30 dB (ss_hot), S21 at least 9.76 dB, NF at most 1.97 dB. Lg of 6.27 and 6.93 nH gives -8.75 and -8.93 dB at worst. The aim of -10 dB is not reached.
   * - J2
     - At ff, 1.98 V and 85 C rf_pad leaked 10.59 uA and the macro's power-down current read 11.14 uA against at most 1 uA.
     - serious
     - The primary pfet and the clamp chain's off pfets are 0.18 um long, where pfet_01v8 leaks 0.15 nA/um against 44 nA/um at 0.15 um. The clamp itself drew 8 nA.
     - pd_current row at the crossing ff_hot_hv in ``make crossings``, and the leakage row of rf_pad
     - met, pd_current 0.598 uA at ff_hot_hv and at most 0.041 uA at the locked corners, rf_pad's leakage 0.047 uA at ff_hot_hv.
   * - J3
     - With 0.5 nH on VSS and VSS_RF the stability factor read 0.69 to 0.83, because the VDD_CORE bond resonates near 7 GHz with rf_pad's VDD_CORE pair and its wiring.
     - serious
     - Two damped decoupling branches in lna_core, 25 ohm with 9.1 pF from VDD_CORE to VSS and 67 ohm with 5.5 pF to VSS_RF, which cost 0.5 to 0.6 dB of S21 (Design Notes of the LNA Macro, note 1.14).
     - project row mu_ground (0.6 nH on each ground pin, 0.1 to 30 GHz, every corner) beside the mu row at 0.3 nH
     - met, mu at least 1.0014 at 0.3 and 0.6 nH, lowest at the 0.1 GHz end, and at least 1.041 above 0.5 GHz.
   * - J4
     - CI took 34 min. The supply ramp at ss_cold took 690 s, the system bench 3 min 19 s, and the hbm fault reran every zap at every corner.
     - serious
     - The clamp's last pull-down is 5 um, because at 40 um it cut the clamp current so fast that the VDD bond rang the clamp on and off (note 7.3). The trim's operating points go straight to gmin stepping with KLU, the transients use KLU, the system bench's grid is 20 ps (notes 4.15 and 4.16), and the -2 kV zap has its own bench, hbm_goal, which the fault reruns.
     - the CI run on a clean clone
     - supply_ramp 51 s for its four corners together, system 81 s at tt, run D2 of every bench at every corner in 9 min 36 s on 8 cores. The CI time is given in section 12 of the datasheet.
   * - K3
     - Two of the named levers for the off-chip match lower the real part seen through Lg, about R/(1 + w C |X|)^2: a gate-to-source capacitor with Ls fixed and a narrower M1.
     - serious
     - The levers were measured on the extracted blocks before one was chosen, and the pad's metal was cut.
     - scratch copies of the sp bench at tt (Design Notes of the LNA Macro, note 1.13)
     - confirmed. 100 fF from gate to source raised the real part by 1.3 ohm for 0.7 dB of S21, an ideal 3 pF more Cin by 1 ohm, and Ls from 0.9 to 1.5 nH lowered it.
   * - K4
     - A fix of the off-chip match by Ls alone would leave the on-chip variant near -8.4 dB, and the variant would then change the shared lna_core again.
     - serious
     - Cin and Ls are kept, and the variant's S11 was checked with the kit's coils on a scratch copy before the core was changed.
     - scratch copy of the sp bench with ind_05_125 and ind_03_90 between rf_pad and Cin and the bond at the port (Design Notes of the LNA Macro, note 1.15)
     - S11 at most -15.20 dB over the four corners and S21 at least 9.20 dB on the blocks of this revision. The variant itself is not built yet.

