# Electrostatic Discharge of the LNA Macro

## 1 Protection Network

RF_IN is protected by rf_pad, a two-stage network beside the bond pad. A primary pair at the pad carries the zap into VDD or VSS, Cin (3 pF, in lna_core) is the series element, and a secondary pair on the M1 gate carries only the displacement current of Cin. VSS_RF is joined to VSS both ways, VDD_CORE to VDD both ways, and an RC-triggered clamp joins VDD to VSS, so that a zap between RF_IN and any supply pin has a path. The devices are given in the following table.

| Device | Between | Kind | Size |
|---|---|---|---|
| xmpad_up | RF_IN and VDD | pfet held off, drain on RF_IN | 150/0.18 um, 15 fingers |
| xmpad_down | RF_IN and VSS | nfet held off, drain on RF_IN | 100/0.15 um, 10 fingers |
| xmgate_up | gate and VDD | pfet held off, drain on the gate | 5/0.5 um |
| xmgate_down | gate and VSS | nfet held off, drain on the gate | 5/0.5 um |
| xmrf_down, xmrf_up | VSS_RF and VSS | nfet, and pfet in a well on VSS | 400/0.15 and 600/0.15 um |
| xmcore_up, xmcore_back | VDD_CORE and VDD | pfets, each in a well on one supply | 400/0.15 um each |
| xmclamp_1 to 8 | VDD and VSS | nfet, gate driven by three inverters from an RC of 0.75 us, the last pull-down 5 um so that the clamp lets go slowly | 3.2 mm at 0.15 um |

Every junction is the drain of a MOS device held off, and the channel conducts too once a drain passes its gate by a threshold. The kit's pw2nd and pd2nw diode subcircuits are not used, because the sign-off model set gives them a series resistance 1e-12 of that of the kit's ngspice library, which made ngspice lose KCL on moving nodes and stop the macro's transients (Design Notes of the LNA Macro, note 4.14).

## 2 Rated Level

The macro is rated 1 kV HBM on RF_IN against VSS, VSS_RF, VDD and VDD_CORE in both polarities. The figures below come from the hbm bench (100 pF through 1.5 kohm, the charging source ramped in 5 ns for a current rise of about 4 ns, the macro unpowered, the return pin tied through its package model and every other pin floating with 1 pF of socket to the tester's ground), run by `signoff sim signoff/lna.toml hbm hbm_goal` in run D2 of the datasheet on 2026-12-25, on the extracted rf_pad, lna_core and lna_bias.

The following table gives the worst voltage of the eight zaps at each corner.

| Corner | Any gate oxide | M1 gate oxide | Reverse junction |
|---|---|---|---|
| tt | 4.55 V | 3.35 V | 4.55 V |
| ss_hot | 4.60 V | 3.36 V | 4.60 V |
| ss_cold | 4.63 V | 3.65 V | 4.63 V |
| ff_cold | 4.45 V | 3.29 V | 4.45 V |

The worst oxide is that of the pad's pfet and nfet in the positive zaps, where RF_IN rises about 4.5 V above the rail that their gates sit on.

The limits are 5 V across any gate oxide (the design limit for the 4.1 nm oxide) and 11.7 V of reverse junction voltage (the breakdown of the kit's n+ junction model).

## 3 The 2 kV Goal

A separate bench, hbm_goal, makes one zap of -2 kV against VSS_RF, which the gate's pull-down device must hold, at every corner. A scratch copy of the hbm deck with all eight zaps at 2 kV was run once by `signoff sim` at tt on 2026-12-25 on the redrawn pad (extracted). The M1 gate oxide stays at 3.91 V at most and every junction within 7.08 V, but the oxide of the pad's own protection devices reaches 7.08 V (their gates sit on VDD and VSS, their drains on the pad), against 5 V. The 2 kV level therefore stands on the pending list with that figure. With the primary nfet's gate on the clamp gate and the pfet's on the inverted drive, the same eight zaps gave 6.66 V of worst oxide and 4.56 V on the M1 gate, on a hand-edited copy of the extracted netlist with the gate wiring not drawn, and the lever is not used (Design Notes of the LNA Macro, note 7.4).

The hbm_goal bench of run D2 gives the following figures.

| Corner | M1 gate oxide | Reverse junction |
|---|---|---|
| tt | 3.20 V | 5.93 V |
| ss_hot | 3.12 V | 5.88 V |
| ss_cold | 3.32 V | 5.88 V |
| ff_cold | 3.29 V | 6.05 V |

Three attempts to fit 2 kV protection into the input match are recorded in Design Notes of the LNA Macro, note 1.11. The limit is the capacitance that the L-section through Lg and the bond can absorb beside the gate branch, about 650 fF in all, of which the gate branch takes about 330 fF. Stronger primary devices (300/0.15 um pfet, 200/0.15 um nfet) took S11 to -7.6 dB at ss_hot on the schematic of rf_pad.

## 4 Caveats

These figures are estimates. The kit's MOS models are fitted up to 1.95 V, ngspice has no snapback, and the MOS junction models carry no spreading resistance, so the real pad voltages will differ. A planted fault that leaves the gate's pull-down device out of the schematic and the layout of rf_pad takes the M1 gate oxide of the -2 kV zap against VSS_RF from 3.2 V to 6.5 V at tt, which the hbm_gate row catches.
