# RF Curves of the LNA Macro

The figures and plots below describe the trimmed macro in its bench environment: a 50 ohm source and load, the off-chip gate coil Lg (6.6 nH, Q = 30) and the 1 nH RF_IN bond, and the package and ground model. Every figure comes from the extracted layout of lna_core, lna_bias and rf_pad (capacitance only), with the coils, the package and the control gates of lna_ctrl as schematics. The S-parameter, noise and compression decks first trim the part to the code whose VDD_CORE current is nearest 4.5 mA at 27 C and 1.8 V, as the benches do, and then return to the corner. The figures at 2.44 GHz are printed by the benches' own measurement scripts, and the plotted curves give the same figures within 0.01 dB.

This page and its plots were written by sweeps/datasheet_plots.tcl in the run of `make datasheet-plots` on 2026-12-25 09:32 UTC, from one run of `signoff sim` (section 6).

## 1 Corners

The following table gives the corners as they stand in the decks that signoff wrote for the runs of curves_sp (the model includes, .temp and the vdd and vdd_core parameters of each run.sp).

| Corner  | Process | VDD    | VDD_CORE | Temperature | Passives           |
| ------- | ------- | ------ | -------- | ----------- | ------------------ |
| tt      | tt      | 1.8 V  | 1.8 V    | 27 C        | typical            |
| ss_hot  | ss      | 1.62 V | 1.62 V   | 85 C        | high res, high cap |
| ss_cold | ss      | 1.62 V | 1.62 V   | -40 C       | high res, high cap |
| ff_cold | ff      | 1.98 V | 1.98 V   | -40 C       | low res, low cap   |

## 2 Small-Signal Figures

The following table gives the S-parameters and the noise figure at 2.44 GHz, the worst S11 from 2.40 to 2.48 GHz, and the trim code that each corner took. S11 at 2.44 GHz is read from the curve, as no bench prints it. The other figures are the benches' own, from the run's spec/values.csv.

| Corner  | Trim code | S11 (dB) | Worst S11 in band (dB) | S21 (dB) | S22 (dB) | S12 (dB) | NF (dB) |
| ------- | --------- | -------- | ---------------------- | -------- | -------- | -------- | ------- |
| tt      | 7         | -9.87    | -9.71                  | 10.59    | -4.13    | -29.24   | 1.49    |
| ss_hot  | 11        | -9.56    | -9.30                  | 9.76     | -4.77    | -29.40   | 1.97    |
| ss_cold | 11        | -9.75    | -9.57                  | 10.61    | -4.66    | -29.48   | 1.16    |
| ff_cold | 3         | -9.49    | -9.34                  | 11.19    | -3.74    | -28.91   | 1.05    |

The S-parameters are swept from 1.5 to 3.5 GHz in 10 MHz steps, with the band shaded in the plots.

![S11 against frequency](img/rf_s11.png)

*Figure 1: S11 against frequency.*

![S21 against frequency](img/rf_s21.png)

*Figure 2: S21 against frequency.*

![S22 against frequency](img/rf_s22.png)

*Figure 3: S22 against frequency.*

## 3 Noise Figure

The noise figure is taken from .noise with the 50 ohm source held at 290 K, one analysis for each point from 1.5 to 3.5 GHz in 20 MHz steps. The load is noiseless.

![Noise figure against frequency](img/rf_nf.png)

*Figure 4: Noise figure against frequency.*

## 4 Compression

A 2.44 GHz tone is stepped from -30 dBm in 2 dB steps of 16 periods, and each step is read over its last 10 periods. The gain is the output power into 50 ohm less the available input power. The following table gives the small-signal gain and the input 1 dB compression point at each corner, from spec/values.csv.

| Corner  | Small-signal gain (dB) | Input 1 dB point (dBm) | Output power at that point (dBm) |
| ------- | ---------------------- | ---------------------- | -------------------------------- |
| tt      | 10.56                  | -10.77                 | -1.22                            |
| ss_hot  | 9.70                   | -11.09                 | -2.39                            |
| ss_cold | 10.58                  | -12.34                 | -2.76                            |
| ff_cold | 11.16                  | -9.96                  | 0.20                             |

![Gain against input power](img/rf_compression.png)

*Figure 5: Gain against available input power at 2.44 GHz, with the input 1 dB point of each corner.*

## 5 Bias Trim

The VDD_CORE current is solved at every trim code at the tester's settings, without mismatch. The runs' decks read 27 C, VDD 1.8 V and VDD_CORE 1.8 V at tt, ss_hot, ss_cold and ff_cold. ss_hot and ss_cold differ only in temperature, which these settings replace, so their columns are equal. The following table gives the current at each code, with the code nearest 4.5 mA in bold.

| Code | tt (mA)   | ss_hot (mA) | ss_cold (mA) | ff_cold (mA) |
| ---- | --------- | ----------- | ------------ | ------------ |
| 0    | 3.442     | 3.052       | 3.052        | 3.987        |
| 1    | 3.591     | 3.186       | 3.186        | 4.158        |
| 2    | 3.741     | 3.319       | 3.319        | 4.330        |
| 3    | 3.891     | 3.452       | 3.452        | **4.501**    |
| 4    | 4.040     | 3.585       | 3.585        | 4.672        |
| 5    | 4.190     | 3.718       | 3.718        | 4.842        |
| 6    | 4.339     | 3.851       | 3.851        | 5.013        |
| 7    | **4.488** | 3.984       | 3.984        | 5.182        |
| 8    | 4.636     | 4.116       | 4.116        | 5.352        |
| 9    | 4.785     | 4.248       | 4.248        | 5.522        |
| 10   | 4.933     | 4.381       | 4.381        | 5.691        |
| 11   | 5.082     | **4.513**   | **4.513**    | 5.860        |
| 12   | 5.230     | 4.644       | 4.644        | 6.029        |
| 13   | 5.378     | 4.776       | 4.776        | 6.198        |
| 14   | 5.525     | 4.908       | 4.908        | 6.366        |
| 15   | 5.673     | 5.039       | 5.039        | 6.534        |

The code nearest 4.5 mA is code 7 at tt (-0.28%), code 11 at ss_hot (+0.28%), code 11 at ss_cold (+0.28%) and code 3 at ff_cold (+0.01%), the same codes that the decks of sections 2 to 4 took at those corners.

![VDD_CORE current against trim code](img/trim_transfer.png)

*Figure 6: VDD_CORE current against trim code at 27 C and 1.8 V, with the 4.5 mA target and its 5% band.*

## 6 Run

The scratch configuration adds the four curve benches (decks in sweeps/decks) and one stretch row without a limit for each figure that the page quotes, so that signoff writes it into spec/values.csv. The row of the trim transfer carries the tester's settings (temp = 27, vdd = 1.8, vdd_core = 1.8), which signoff applies to curves_trim alone. The scratch configuration build/datasheet/datasheet.toml includes signoff/lna.toml. It was run as `signoff sim build/datasheet/datasheet.toml curves_sp curves_noise curves_p1db curves_trim --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/datasheet/run`, which exited with status 0 after 1172 s (its output is in build/datasheet/run.log). signoff exits 1 when a row misses, and the verdict of every row is the one in the table below, as signoff wrote it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trim code taken by the S-parameter deck | no limit | 7 |  | tt | 3 | 11 | measured on the schematic (stretch) |
| S21 at 2.44 GHz | no limit | 10.594 | dB | tt | 9.7574 | 11.19 | measured on the schematic (stretch) |
| worst S11 from 2.40 to 2.48 GHz | no limit | -9.7107 | dB | tt | -9.7107 | -9.3027 | measured on the schematic (stretch) |
| S22 at 2.44 GHz | no limit | -4.1341 | dB | tt | -4.773 | -3.7379 | measured on the schematic (stretch) |
| S12 at 2.44 GHz | no limit | -29.235 | dB | tt | -29.478 | -28.906 | measured on the schematic (stretch) |
| trim code taken by the noise deck | no limit | 7 |  | tt | 3 | 11 | measured on the schematic (stretch) |
| noise figure at 2.44 GHz | no limit | 1.487 | dB | tt | 1.0498 | 1.9659 | measured on the schematic (stretch) |
| small-signal gain at 2.44 GHz, -30 dBm | no limit | 10.555 | dB | tt | 9.7017 | 11.159 | measured on the schematic (stretch) |
| input 1 dB compression point at 2.44 GHz | no limit | -10.775 | dBm | tt | -12.338 | -9.9558 | measured on the schematic (stretch) |
| VDD_CORE current at code 8, tester's settings | no limit | 4.6364 | mA | tt temp=27 vdd=1.8 vdd_core=1.8 | 4.116 | 5.3524 | measured on the schematic (stretch) |

The status of every row reads "on the schematic", and the netlist column of spec/values.csv "schematic", while the cells.spice of every run folder names lna_core, rf_pad and lna_bias as extracted by Magic. The coils, coil_gate and lna_ctrl have no layout. No other bench of signoff/lna.toml was run, and no mismatch sample was drawn.

## 7 Sources and Changes

The verdicts are those of the table above. The curves, the S11 at 2.44 GHz and the current at each trim code are the decks' own wrdata files in the run folders, read by the project. The nearest trim code is the tester's rule applied to those currents. The project compares no figure with a limit here.

The earlier page was made from three signoff runs, with compression at tt alone and the transfer at tt, ss_cold and ff_cold, and its corner table came from the configuration. This page comes from one run, so compression is given at all four corners, the transfer at ss_hot as well, and the corners are read from the run decks. The figures that the earlier page also gave are unchanged.
