# RF Curves of the LNA Macro

The figures and plots below describe the trimmed macro in its bench environment: a 50 ohm source and load, the off-chip gate coil Lg (6.6 nH, Q = 30) and the 1 nH RF_IN bond, and the package and ground model. Every figure comes from the extracted layout of lna_core, lna_bias and rf_pad (capacitance only), with the coils, the package and the control gates of lna_ctrl as schematics. The S-parameter, noise and compression decks first trim the part to the code whose VDD_CORE current is nearest 4.5 mA at 27 C and 1.8 V, as the benches do, and then return to the corner. The figures at 2.44 GHz are computed by the benches' own measurement scripts and agree with the plotted curves within 0.01 dB.

This page and its plots were written by sweeps/datasheet_plots.tcl in the run of `make datasheet-plots` on Fri Dec 25 06:18:09 UTC 2026.

## 1 Corners

The corners are those of the specification, given in the following table.

| Corner  | Process | VDD    | VDD_CORE | Temperature | Passives           |
| ------- | ------- | ------ | -------- | ----------- | ------------------ |
| tt      | tt      | 1.8 V  | 1.8 V    | 27 C        | typical            |
| ss_hot  | ss      | 1.62 V | 1.62 V   | 85 C        | high res, high cap |
| ss_cold | ss      | 1.62 V | 1.62 V   | -40 C       | high res, high cap |
| ff_cold | ff      | 1.98 V | 1.98 V   | -40 C       | low res, low cap   |

## 2 Small-Signal Figures

The following table gives the S-parameters and the noise figure at 2.44 GHz, the worst S11 from 2.40 to 2.48 GHz, and the trim code that each corner took.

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

A 2.44 GHz tone is stepped from -30 dBm in 2 dB steps of 16 periods, and each step is read over its last 10 periods. The gain is the output power into 50 ohm less the available input power. The following table gives the small-signal gain and the input 1 dB compression point at tt.

| Corner | Small-signal gain (dB) | Input 1 dB point (dBm) | Output power at that point (dBm) |
| ------ | ---------------------- | ---------------------- | -------------------------------- |
| tt     | 10.56                  | -10.77                 | -1.22                            |

![Gain against input power](img/rf_compression.png)

*Figure 5: Gain against available input power at tt, 2.44 GHz.*

## 5 Bias Trim

The VDD_CORE current is solved at every trim code with both supplies at 1.8 V and 27 C, at one corner of each process and without mismatch. The following table gives the current at each code, with the code nearest 4.5 mA in bold.

| Code | tt (mA)   | ss_cold (mA) | ff_cold (mA) |
| ---- | --------- | ------------ | ------------ |
| 0    | 3.442     | 3.052        | 3.987        |
| 1    | 3.591     | 3.186        | 4.158        |
| 2    | 3.741     | 3.319        | 4.330        |
| 3    | 3.891     | 3.452        | **4.501**    |
| 4    | 4.040     | 3.585        | 4.672        |
| 5    | 4.190     | 3.718        | 4.842        |
| 6    | 4.339     | 3.851        | 5.013        |
| 7    | **4.488** | 3.984        | 5.182        |
| 8    | 4.636     | 4.116        | 5.352        |
| 9    | 4.785     | 4.248        | 5.522        |
| 10   | 4.933     | 4.381        | 5.691        |
| 11   | 5.082     | **4.513**    | 5.860        |
| 12   | 5.230     | 4.644        | 6.029        |
| 13   | 5.378     | 4.776        | 6.198        |
| 14   | 5.525     | 4.908        | 6.366        |
| 15   | 5.673     | 5.039        | 6.534        |

The code nearest 4.5 mA is code 7 at tt (-0.28%), code 11 at ss_cold (+0.28%) and code 3 at ff_cold (+0.01%), the same codes that the decks of sections 2 to 4 took at those corners.

![VDD_CORE current against trim code](img/trim_transfer.png)

*Figure 6: VDD_CORE current against trim code at 27 C and 1.8 V, with the 4.5 mA target and its 5% band.*

## 6 Runs

The runs were made with `signoff sim` on the scratch configuration build/datasheet/lna_datasheet.toml, which includes signoff/lna.toml and adds the four curve benches (decks in sweeps/decks). Each run is given in the following table with the netlists that signoff reported.

| Benches                 | Corners                      | Settings                       | signoff exit | Wall time | Netlists                                |
| ----------------------- | ---------------------------- | ------------------------------ | ------------ | --------- | --------------------------------------- |
| curves_sp, curves_noise | tt, ss_hot, ss_cold, ff_cold | those of the corner            | 0            | 670 s     | Schematic of coil_gate, lna_ctrl, coils |
| curves_trim             | tt, ss_cold, ff_cold         | temp=27, vdd=1.8, vdd_core=1.8 | 0            | 44 s      | Schematic of lna_ctrl, coils            |
| curves_p1db             | tt                           | those of the corner            | 0            | 103 s     | Schematic of coil_gate, lna_ctrl, coils |
