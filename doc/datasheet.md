# LNA Macro for 2.4 GHz BLE and Wi-Fi on SKY130: Datasheet

## 1 Description

The macro is the low-noise amplifier of a 2.40 to 2.48 GHz receiver front end on SKY130. It is an inductively degenerated cascode of nfet_01v8 devices biased at 4.5 mA from its own supply VDD_CORE. The input device M1 (300 um) is sized by power-constrained noise optimisation with the loss of the off-chip gate coil included. A resistor-referenced current on res_high_po sets the bias, and a 4-bit binary trim spanning -25% to +25% of the nominal current is set at production test from the VDD_CORE current. In test mode a 1:10 copy of the cascode sinks one tenth of the core current into ATEST, which the tester holds at 0.9 V. PD powers every branch down. RF_IN enters through a drawn bond pad with a two-stage protection network and an RC-triggered rail clamp, rated 1 kV HBM. The core, the bias and the pad are drawn in Magic from the kit's generated devices, the control logic is SystemVerilog synthesised to sky130_fd_sc_hd, and a Verilog-A model describes the macro for system simulation.

The macro consists of the blocks shown below. Lg is an off-chip part, and Ls and Ld are lumped coils outside the drawn core.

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

## 2 Pins

The macro has the following pins.

| Pin       | Direction | Level          | Function |
|-----------|-----------|----------------|----------|
| RF_IN     | input     | AC             | RF input after the off-chip gate coil, DC-blocked on chip |
| RF_OUT    | output    | AC             | 50 ohm output, DC-blocked on chip |
| VDD_CORE  | supply    | 1.62 to 1.98 V | cascode current through Ld, read by the tester during the trim |
| VDD       | supply    | 1.62 to 1.98 V | bias, control logic and sense copy |
| VSS       | ground    | 0 V            | substrate, bias, logic and sense copy |
| VSS_RF    | ground    | 0 V            | return of Ls, CCAS and the drain snubber |
| VREF      | input     | 1.0 V          | reference voltage from the bench, high impedance |
| PD        | input     | CMOS           | power-down, active high, dominant over every other input |
| TM        | input     | CMOS           | test mode, connects the sense copy to ATEST |
| TRIM[3:0] | input     | CMOS           | trim code, core current = I0 x (0.75 + code/30), code 8 untrimmed |
| ATEST     | analog    | 0.9 V          | sinks one tenth of the core current in test mode |

## 3 Modes

The macro has three modes, selected by PD and TM as given in the following table.

| PD | TM | Mode       | Core  | ATEST |
|----|----|------------|-------|-------|
| 0  | 0  | normal     | on    | open |
| 0  | 1  | test       | on    | sinks Icore/10 at 0.9 V |
| 1  | x  | power-down | off   | open |

PD acts as the reset of the control logic. With PD high every switch drive is known and at its power-down state, whatever TM and TRIM are. The state of every switch in each mode is given in the following table.

| Node or path           | Normal    | Test mode | Power-down |
|------------------------|-----------|-----------|------------|
| OTA tail and RREF path | on        | on        | open |
| lvt mirror gate        | OTA       | OTA       | pulled to VDD |
| trim branch switches   | per TRIM  | per TRIM  | open |
| VB and VCAS            | biased    | biased    | pulled to VSS |
| M2S gate               | VSS       | VCAS      | VSS |

After PD falls the core current overshoots to several times its final value before it settles. Over the four corners it peaks at 11.9 to 20.6 mA, 2.6 to 4.4 times its final value, and stays within 10% of its final value from 0.82 to 1.13 us after PD falls (a scratch copy of the system bench that also reads the peak and the band, `signoff sim` on the extracted lna_core, lna_bias and rf_pad, 2026-12-25, Design Notes of the LNA Macro, note 4.19). The function rows read the gain 3 us after PD falls.

## 4 Operating Conditions

Every figure of this datasheet holds in the environment below, which every bench places around the macro. The ports and the supplies sit on the board ground, and the package lies between the board and the macro's pins.

| Item                           | Model |
|--------------------------------|-------|
| RF source and load             | 50 ohm, on the board ground |
| gate coil Lg                   | 6.6 nH off chip, Q = 30 at 2.44 GHz, between the source and the RF_IN bond |
| source and load coils Ls, Ld   | 0.9 nH and 6 nH lumped, Q = 10 at 2.44 GHz, series loss also carrying DC |
| RF_IN bond                     | 1 nH from the gate coil to the drawn pad |
| ground pins VSS and VSS_RF     | 0.3 nH and 50 mohm each to the board ground |
| supply pins VDD and VDD_CORE   | 1 nH bond each, from a source of 0.2 ohm with 1 nF on the board |
| VREF                           | 1.0 V through 1 kohm |
| ATEST                          | held at 0.9 V through 10 ohm |
| PD, TM and TRIM[3:0]           | CMOS levels at the corner's VDD through 50 ohm, 1 ns edges |
| supplies and temperature       | 1.62 to 1.98 V, -40 to 85 C |
| supply sequence                | VDD and VDD_CORE rise and fall together, each ramp 1 us or longer |

The corners are given in the following table. RF parts are trimmed at 27 C and 1.8 V before each RF figure is taken, as the tester would trim them.

| Corner  | Process | VDD and VDD_CORE | Temperature | Passives |
|---------|---------|------------------|-------------|----------|
| tt      | tt      | 1.8 V            | 27 C        | typical |
| ss_hot  | ss      | 1.62 V           | 85 C        | high resistance, high capacitance |
| ss_cold | ss      | 1.62 V           | -40 C       | high resistance, high capacitance |
| ff_cold | ff      | 1.98 V           | -40 C       | low resistance, low capacitance |

The stability factor is also held with 0.6 nH on each ground pin. A package with more ground inductance than that needs its own check. A gate coil 5% either side of 6.6 nH keeps S11 at most -8.75 dB at every corner (scratch copy of the sp bench, 2026-12-25).

## 5 Electrical Characteristics

The following table gives every row of the specification and of the project. Minimum and maximum are taken over the row's corners and, for the trim and sense rows, over 20 fixed-seed mismatch samples at each corner. Typical is the figure at tt (the mean of the 20 samples where the row has samples). The figures come from run D2, one run of `signoff sim signoff/lna.toml sp noise p1db power trim sense system loop model hbm hbm_goal supply_ramp logic flow -j 8` on 2026-12-25, on the extracted netlists of lna_core, lna_bias and rf_pad (capacitance only) with the coils, the package and the gates of lna_ctrl as schematics. The rows model_s21, iip3 and model_gain come from run M2, the model bench at each corner in one `signoff sim` run of `make model-records` on 2026-12-25 09:32 UTC, made after the model's load coil branch gained its series resistance (Design Notes of the LNA Macro, note 6.3).

| Row | Parameter | Min | Typ | Max | Unit | Limit | Source |
|-----|-----------|-----|-----|-----|------|-------|--------|
| s21 | S21 at 2.44 GHz | 9.76 | 10.59 | 11.19 | dB | at least 8 | extracted |
| nf | noise figure at 2.44 GHz, source at 290 K | 1.05 | 1.49 | 1.97 | dB | at most 4.0 | extracted |
| s11 | worst S11 from 2.40 to 2.48 GHz | -9.71 | -9.71 | -9.30 | dB | at most -8 | extracted |
| ip1db | input 1 dB compression at 2.44 GHz |  | -10.77 |  | dBm | at least -22, tt | extracted |
| power | VDD and VDD_CORE power, normal mode |  | 9.06 |  | mW | at most 18, tt | extracted |
| trim | core current error after trim, 1.62 to 1.98 V | 0.18 | 0.90 | 1.74 | % | at most 5 | extracted |
| trim_untrimmed | core current error at code 8, 27 C, 1.8 V | -15.61 | 3.10 | 24.90 | % | reported | extracted |
| trim_drift | core current change from 27 C to -40 C and 85 C | 2.03 | 2.90 | 3.87 | % | reported | extracted |
| sense | ATEST current against Icore/10 | 0.05 | 2.86 | 7.86 | % | at most 10 | extracted |
| function_tt | gain of the whole macro woken from power-down |  | 10.54 |  | dB | at least 8, tt | extracted |
| function | gain of the whole macro woken from power-down | 9.69 | 10.54 | 11.14 | dB | at least 8 | extracted |
| bias_loop | phase margin of the reference current loop | 70.65 | 74.43 | 74.63 | deg | at least 60 | extracted |
| model_s21 | model S21 against transistor S21 at 2.44 GHz | 0.05 | 0.05 | 0.07 | dB | at most 1 | model and extracted |
| iip3 (stretch) | input third-order intercept | -3.51 | -1.95 | -1.18 | dBm | at least -10 | model |
| nf_stretch (stretch) | noise figure at 2.44 GHz, tt |  | 1.49 |  | dB | at most 3.0 | extracted |
| logic_bench | mismatches against the reference model |  | 0 |  |  | 0 | RTL |
| logic_reset | outputs left unknown after reset |  | 0 |  |  | 0 | RTL |
| flow_setup | worst setup slack, slow and fast, 5% derate |  | 2.21 |  | ns | at least 0 | routed lna_ctrl |
| flow_hold | worst hold slack, slow and fast, 5% derate |  | 16.22 |  | ns | at least 0 | routed lna_ctrl |
| flow_route | violations after detailed routing |  | 0 |  |  | 0 | routed lna_ctrl |
| mu | stability factor, worst from 0.1 to 30 GHz | 1.0014 | 1.0017 | 1.0022 |  | at least 1 | extracted |
| mu_ground | the same with 0.6 nH on each ground pin | 1.0014 | 1.0017 | 1.0022 |  | at least 1 | extracted |
| pd_current | VDD and VDD_CORE current in power-down | 0.002 | 0.019 | 0.041 | uA | at most 1 | extracted |
| atest_normal | ATEST current in normal mode after test mode | 0.00001 | 0.00001 | 0.0001 | uA | at most 1 | extracted |
| atest_pd | ATEST current in power-down | 0.00001 | 0.0003 | 0.0008 | uA | at most 1 | extracted |
| model_gain | S21 of the model at 2.44 GHz | 9.82 | 10.65 | 11.25 | dB | at least 8 | model |
| hbm_oxide | largest gate-oxide voltage, 1 kV zaps (estimate) | 4.45 | 4.55 | 4.63 | V | at most 5 | extracted |
| hbm_junction | largest reverse junction voltage, 1 kV zaps (estimate) | 4.45 | 4.55 | 4.63 | V | at most 11.7 | extracted |
| hbm_gate | M1 gate oxide, -2 kV zap against VSS_RF (estimate) | 3.12 | 3.20 | 3.32 | V | at most 5 | extracted |
| hbm_junction_2kv | reverse junction voltage in the same zap (estimate) | 5.88 | 5.93 | 6.05 | V | at most 11.7 | extracted |
| supply_clamp | clamp current 10 us after a 1 us supply ramp | 0.0004 | 0.0005 | 0.0008 | uA | at most 1 | extracted |
| supply_core | core current after the ramp against its trimmed value | 0.00002 | 0.00004 | 0.00004 | % | at most 5 | extracted |

The flow's setup slack is 2.21 ns at the slow corner (ss, -40 C, 1.60 V) and its hold slack 16.22 ns at the fast corner (ff, -40 C, 1.95 V). The slow corner of the flow is the cold library because these gates are slower cold at 1.60 V. The stability factor's lowest point is the 0.1 GHz end of the sweep at both ground inductances, and above 0.5 GHz it is at least 1.041. With 0.6 nH on each ground pin S21 falls by 0.98 to 1.15 dB and S11 reads at most -8.64 dB, which no row holds.

Each drawn block also holds a row of its own in its configuration of kind analog, with zero DRC errors and an LVS match. The following table gives those rows from `signoff sim` of each configuration on 2026-12-25.

| Block    | Row       | Worst     | Corner  | Limit | Area |
|----------|-----------|-----------|---------|-------|------|
| lna_core | s21       | 9.95 dB   | ss_hot  | at least 8 dB | 20640 um2 |
| lna_bias | bias_loop | 70.82 deg | ss_cold | at least 60 deg | 8921 um2 |
| rf_pad   | leakage   | 0.012 uA  | ss_hot  | at most 1 uA | 25228 um2 |

The following figures have no limit and are reported from the sp and power benches of run D2.

| Corner  | S22 at 2.44 GHz | S12 at 2.44 GHz | Power, normal mode |
|---------|-----------------|-----------------|--------------------|
| tt      | -4.13 dB        | -29.24 dB       | 9.06 mW |
| ss_hot  | -4.77 dB        | -29.40 dB       | 7.93 mW |
| ss_cold | -4.66 dB        | -29.48 dB       | 8.36 mW |
| ff_cold | -3.74 dB        | -28.91 dB       | 10.36 mW |

The output is not matched. Cout and Ld are chosen for the most S21 into 50 ohm, so a following stage that needs a matched source must add its own network. The damped VDD_CORE decoupling raises S12 from about -34 dB to -29 dB.

## 6 Typical Curves

The curves below come from `make datasheet-plots` on 2026-12-25 (extracted core, bias and pad, trimmed part). Their figures at 2.44 GHz agree with those of the benches within 0.01 dB, and each corner's figures are tabulated in RF Curves of the LNA Macro, which the same run writes.

![S11 against frequency](img/rf_s11.png)

![S21 against frequency](img/rf_s21.png)

![S22 against frequency](img/rf_s22.png)

![Noise figure against frequency](img/rf_nf.png)

The input match is centred in the band (S11 lowest near 2.42 GHz at tt), but the gain is broad and highest below it. S21 is highest near 1.55 GHz and falls by 0.47 dB across the band at tt (10.82 dB at 2.40 GHz to 10.35 dB at 2.48 GHz), and the noise figure is lowest near 2.14 GHz. Signals from 1.5 to 2.4 GHz therefore see up to 1.8 dB more gain than the band does, which the receiver's blocker plan must allow for.

![Gain against input power at the four corners](img/rf_compression.png)

The trim transfer is the VDD_CORE current at every code with both supplies at 1.8 V and 27 C, without mismatch, at one corner of each process. The tester picks code 7 at tt, 11 at ss_cold and 3 at ff_cold.

![Trim transfer](img/trim_transfer.png)

## 7 Noise Model

The kit's nfet_01v8 model is BSIM4 with the holistic thermal noise model (tnoimod = 1), flicker noise (fnoimod = 1), no gate resistance network (rgatemod = 0) and no gate tunnelling current (igcmod = igbmod = 0). It therefore carries the channel thermal noise, of which only a small part reaches the gate, and no induced gate noise in the long-channel sense. design/pcno.tcl measures the gate noise that the kit does give as a delta of only 0.17 to 0.41, against the customary 2 gamma (about 4 here). Resistors, the coil losses and the MIM losses make their own thermal noise.

The following table sets the closed-form estimate of design/pcno.tcl beside the simulated figures. The closed form is that of "Optimal design of a CMOS low-noise amplifier under a power constraint" (Xu Yue, Nanjing University of Posts and Telecommunications), sections 1.1 and 1.2, evaluated for the 300 um device at 4.5 mA (tt, 27 C) with the gate coil at Q = 30 and no pad.

| Figure at 2.44 GHz, tt | NF |
|------------------------|----|
| closed form, customary gate noise (delta = 2 gamma, c = 0.395) | 1.77 dB |
| closed form, the kit's gate noise | 0.83 dB |
| ngspice .noise of the same ideal stage | 0.93 dB |
| macro, extracted, in the environment of section 4 (run D2) | 1.49 dB |

With the customary gate noise the ideal stage reads 0.94 dB higher than with the kit's. Adding that difference to the macro's figures puts them near 2.4 dB at tt and 2.9 dB at ss_hot, which is still inside the specification's 4.0 dB. This is an estimate, not a simulation, and the datasheet's rows stand on the kit's model as it is.

## 8 Behavioural Model

model/lna_model.va is a Verilog-A two-port of the macro in its package, compiled by OpenVAF and loaded by ngspice through OSDI. It holds the input network as a series R, L and C (r_in carries the gm Ls/Cgs term), a transconductance gm v + gm3 v^3 driven by the voltage across that C, channel noise 4kT gamma gm and the tank's thermal noise, the drain as a parallel G and C beside the load coil's branch, an L in series with the resistance of the coil and of its return through VDD_CORE, the DC block c_out into the load, and the two supply currents. model/characterise.tcl takes every parameter from transistor runs at the same corner: the input network and the drain from AC runs with the drive at each port, the load coil's branch from its own voltage and current, gm from the transfer into 50 ohm, gm3 from the transimpedance of the p1db bench's power steps, gamma from the transistors' noise figure, and the currents from the operating point. The model is then compared with the transistors on S21 (row model_s21) and gives the intercept (row iip3). The parameters at each corner and the model's own curves are in Behavioural Model of the LNA Macro, written by `make model-records`.

The following table gives the model beside the transistors in run M2.

| Corner  | S21 model / extracted | IP1dB model / extracted | IIP3 model |
|---------|-----------------------|-------------------------|------------|
| tt      | 10.65 / 10.59 dB      | -11.60 / -10.78 dBm     | -1.95 dBm |
| ss_hot  | 9.82 / 9.76 dB        | -11.82 / -11.09 dBm     | -2.22 dBm |
| ss_cold | 10.69 / 10.61 dB      | -13.16 / -12.34 dBm     | -3.51 dBm |
| ff_cold | 11.25 / 11.19 dB      | -10.87 / -9.96 dBm      | -1.18 dBm |

The model is unilateral (S12 is zero), and its input network is exact at 2.44 GHz only, because the pin's reactance rises more slowly across the band than a series L and C can follow.

## 9 Production Test

### 9.1 Bias Trim

The tester trims the part at 27 C with VDD and VDD_CORE at 1.8 V, in normal mode. It steps TRIM through all 16 codes, reads the VDD_CORE current at each, and keeps the code whose current is nearest 4.5 mA. trim/trim_search.tcl holds that search. It drives one ngspice process through its pipe interface, so a mismatch sample keeps its draw across codes, and it then checks the chosen code at 1.62, 1.8 and 1.98 V and at -40 and 85 C. One step is I0/30, which is 0.13 to 0.17 mA (3.0% to 3.8% of 4.5 mA) by process, so the error at the trim point is at most half of that, and the rest of the trim row's 5% covers supply and mismatch. Over 200 samples at each of tt, ss_cold and ff_cold (`make mc`, 2026-12-25) the trim took codes 1 to 14 and never reached code 0 or 15.

### 9.2 Test-Mode Read of ATEST

With PD low and TM high, the sense copy M1S/M2S sinks one tenth of the core current into ATEST. The tester holds ATEST at 0.9 V, reads its current and compares ten times that current with the VDD_CORE current. In a transient of the whole macro at every corner ATEST settled within 10 ns of the TM edge, and the sense bench reads it 0.5 us after the edge. In normal mode and in power-down ATEST is open (rows atest_normal and atest_pd). The ratio holds within 10% at every corner over 20 samples (row sense). At the crossings of `make crossings` the worst of 20 samples reads 7.06%, 8.05% and 7.14% (2026-12-25), and over 200 samples at tt, ss_cold and ff_cold the worst is 9.38% (`make mc`, 2026-12-25). On the revision before rf_pad one sample of 200 exceeded 10% at tt, ss_cold and ff_cold in `make mc`, because the copy's mismatch is about 3% at one sigma, so the test limit on ATEST must allow for about 11%.

## 10 Layout

lna_core, lna_bias and rf_pad are drawn by Magic scripts from the kit's generated devices, with common-centroid arrays, dummies, guard rings and one substrate ground on VSS. The coils are not drawn. lna_core measures 20640 um2, of which the damped VDD_CORE decoupling takes about half, lna_bias 8921 um2 and rf_pad 25228 um2, with its pad of 54 um on metal 5 and a 50 um passivation opening. lna_ctrl is placed and routed by the stock OpenROAD flow for its timing rows, and the macro simulates its synthesised gates as transistors.

![lna_core](img/lna_core_layout.png)

![lna_bias](img/lna_bias_layout.png)

![rf_pad](img/rf_pad_layout.png)

## 11 Electrostatic Discharge

The macro is rated 1 kV HBM on RF_IN against VSS, VSS_RF, VDD and VDD_CORE in both polarities. 2 kV is not reached, because protection devices strong enough for it add more capacitance on RF_IN than the input match through Lg and the bond can absorb. The levels are given in the following table, from the hbm and hbm_goal benches of run D2 (extracted rf_pad, lna_core and lna_bias). The limits are 5 V across any gate oxide and 11.7 V of reverse junction voltage.

| Zap | Worst oxide | M1 gate oxide | Worst junction | Worst corner |
|---|---|---|---|---|
| 1 kV on RF_IN against each of the four supply pins, both polarities | 4.63 V | 3.65 V | 4.63 V | ss_cold |
| -2 kV on RF_IN against VSS_RF |  | 3.32 V | 6.05 V | ss_cold (gate), ff_cold (junction) |

With all eight zaps at 2 kV (a scratch run at tt) the M1 gate holds (3.91 V), but the oxide of the pad's own protection devices reaches 7.08 V. Driving the primary devices' gates from the clamp trigger lowers that to 6.66 V but raises the M1 gate to 4.56 V, and is not used (Design Notes of the LNA Macro, note 7.4). Electrostatic Discharge of the LNA Macro gives every zap.

The protection is a two-stage network: a primary pair at the pad (a pfet of 150/0.18 um to VDD and an nfet of 100/0.15 um to VSS, each held off with its drain on the pad), Cin as the series element, and a secondary pair of 5/0.5 um on the M1 gate. VSS_RF and VSS are joined both ways (400 and 600 um), VDD_CORE and VDD both ways (400 um each), so VDD and VDD_CORE must rise and fall together, because the pair conducts heavily while one supply is up and the other is held at 0 V. An RC-triggered clamp of 3.2 mm joins VDD to VSS. The clamp conducts while the supplies rise in 1 us (1.13 A peak at tt), lets go over tens of ns through a weak last pull-down, and draws at most 0.0008 uA 10 us after the ramp (supply_ramp bench). RF_IN carries 171 fF at tt (110.5 fF of devices and 60.8 fF of pad and wiring, 160 to 183 fF over the corners) and the gate port of rf_pad 12.8 fF. At ff, 1.98 V and 85 C rf_pad leaks 0.047 uA.

These figures are estimates. The kit's MOS models are fitted up to 1.95 V, ngspice has no snapback, and the MOS junction models carry no spreading resistance. The kit's pw2nd and pd2nw diodes are not used, because the sign-off model set made them unusable in transients (Design Notes of the LNA Macro, note 4.14).

## 12 Verification

Every row above is held by `signoff run` on each configuration in signoff/ in CI, and only a run whose last line is SIGNOFF PASS is signed off. Run D2 is `signoff sim`, which prints each row's verdict but is not a sign-off. The whole of .ci/run, on a fresh clone of commit 8639708 with an empty HOME on 2026-12-25, alone on the machine, exited 0 after 1072 s (17 min 52 s), and the `signoff run` of each of the four configurations ended in SIGNOFF PASS. On commit f02c1e0 of the same day it took 651 s with the same verdicts. The revisions after 8639708 change documents only. Five planted faults, each a patch applied to a copy, show that the rows catch a designer's slip, as given in the following table.

| Fault | Slip | Caught by |
|-------|------|-----------|
| missing_sense_pulldown | the M2S gate pull-down left out of the schematic and layout of lna_core | atest_normal |
| load_coil_decimal | Ld typed as 0.6 nH instead of 6 nH (model S21 3.97 dB at tt) | model_gain |
| trim_unit_in_base | one unit of trim bit 2 drawn into the base branch of lna_bias | LVS of lna_bias |
| sense_on_in_power_down | the power-down gate left out of the sense switch drive of lna_ctrl | logic_bench |
| missing_gate_clamp | the pull-down device on the M1 gate left out of the schematic and layout of rf_pad (6.53 V at tt) | hbm_gate, on the short hbm_goal bench |

Two items stay open on the pending list: the 2 kV HBM goal with its best figure of 7.08 V, and the substitution of MOS junctions for the kit's diodes, which is a tool item. The aim of -10 dB for S11 at every corner is not reached (-9.30 dB at ss_hot), and the row's limit of -8 dB is met.
