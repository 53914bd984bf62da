# RF_IN Protection Under HBM

The RF_IN pad of the macro (block rf_pad) carries a two-stage network: primary diodes at the pad take the zap, Cin is the series element, and small secondary devices hold the M1 gate. Ground diodes join VSS_RF to VSS, diodes join VDD_CORE to VDD, and an RC-triggered clamp joins VDD to VSS, so that a zap on RF_IN against any supply pin has a path.

## 1 Results

The following table gives the worst oxide and reverse junction voltages of eight 2 kV zaps at each corner. The oxide limit is 5 V (design limit of the 4.1 nm oxide), and the junction limit is the 11.7 V breakdown of diode_pw2nd_05v5.

| Corner  | Oxide (V) | Junction (V) | Run (s) | Result                                    |
| ------- | --------- | ------------ | ------- | ----------------------------------------- |
| tt      | none      | none         | 971     | run failed: ngspice exited with status -1 |
| ss_hot  | none      | none         | 68      | run failed: ngspice exited with status 1  |
| ss_cold | none      | none         | 99      | run failed: ngspice exited with status 1  |
| ff_cold | none      | none         | 102     | run failed: ngspice exited with status 1  |

No corner completed its eight zaps. At ss_hot the negative zap against VSS, and at ss_cold and ff_cold the positive zap against VDD, stopped on a time step too small about 9 ns into the zap, with RF_IN near 14 V and a pad junction in its 11.7 V breakdown. The tt run was stopped by hand after 16 minutes in the negative zap against VSS. The figures below are those of the zaps that completed.

The figures of each zap follow, as oxide / junction in volts. A zap is named by its polarity at RF_IN and its return pin.

| Zap             | tt           | ss_hot       | ss_cold      | ff_cold      |
| --------------- | ------------ | ------------ | ------------ | ------------ |
| +2 kV, vss      | 3.15 / 13.91 | 3.31 / 13.95 | 3.55 / 13.97 | 3.06 / 13.87 |
| -2 kV, vss      | none / none  | none / none  | 1.93 / 14.22 | 1.92 / 14.22 |
| +2 kV, vss_rf   | none / none  | none / none  | 4.55 / 13.96 | 4.09 / 13.85 |
| -2 kV, vss_rf   | none / none  | none / none  | 4.56 / 14.20 | 4.56 / 14.20 |
| +2 kV, vdd      | none / none  | none / none  | none / none  | none / none  |
| -2 kV, vdd      | none / none  | none / none  | none / none  | none / none  |
| +2 kV, vdd_core | none / none  | none / none  | none / none  | none / none  |
| -2 kV, vdd_core | none / none  | none / none  | none / none  | none / none  |

## 2 Method

`make hbm-kit` (sweeps/hbm_kit.tcl) ran benches/hbm.sp in plain ngspice on 2026-12-24, with the kit's ngspice library in place of the sign-off header, at the corners below, two at a time, in 972 s of wall time. The sign-off rows hbm_oxide and hbm_junction run the same deck on the combined model set, whose diode_pw2nd_05v5 and diode_pd2nw_05v5 carry a series resistance of 1e-12 of the kit's value. Their figures are optimistic, so this record stands in for them.

The following table lists the corners, each from the library section of its process.

| Corner  | Library section | VDD (V) | Temperature (C) |
| ------- | --------------- | ------- | --------------- |
| tt      | tt              | 1.8     | 27              |
| ss_hot  | ss              | 1.62    | 85              |
| ss_cold | ss              | 1.62    | -40             |
| ff_cold | ff              | 1.98    | -40             |

The HBM source is 100 pF discharged through 1.5 kohm and a 1 nH bond into RF_IN, with a 5 ns rise. The macro is unpowered. The return pin reaches ground through its package model (0.3 nH and 50 mohm for VSS and VSS_RF, 1 nH for VDD and VDD_CORE),     if {$status != 0} {
        set reason ""
        regexp -line {^hbm\.sp: (.*)$} [sweep::read_text $log] -> reason
        dict set run cause [string trimright "ngspice exited with status $status, $reason" ", "]
 gives the netlist of each block.

| Block    | View       | Netlist                        |
| -------- | ---------- | ------------------------------ |
| lna_core | extracted  | build/extracted/lna_core.spice |
| lna_bias | extracted  | build/extracted/lna_bias.spice |
| rf_pad   | extracted  | build/extracted/rf_pad.spice   |
| coils    | schematic  | spice/coils.spice              |
| lna_ctrl | gate level | build/rtl/lna_ctrl.spice       |

## 3 Limits of the Estimate

These figures are estimates. The MOS models hold to 1.95 V only, and ngspice has no snapback, so a clamp or a parasitic bipolar that would snap back in silicon is simulated as a plain device. The kit's diode models scale their series resistance with area alone, so perimeter brings no relief here.
