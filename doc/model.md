# Behavioural Model of the LNA Macro

The behavioural model (model/lna_model.va) is a Verilog-A two-port that stands for the whole macro in normal mode, trimmed, between RF_IN and RF_OUT. `make model` compiles it with OpenVAF, and the sign-off configuration loads it into every ngspice run. The model bench fits its parameters at each corner from runs of the extracted lna_core and lna_bias with the coils and the package, and writes them as a card (a .model line and the RF_IN pad capacitance). This page records the model at the four corners, from those cards, over a wider range than the bench itself measures.

## 1 Model

The model has the following pins. PD, TM, TRIM[3:0], VREF and ATEST are not modelled, so the model covers the trimmed part in normal mode only.

| Pin      | Node     | Function                                                           |
| -------- | -------- | ------------------------------------------------------------------ |
| RF_IN    | rf_in    | input, after the off-chip gate coil and the RF_IN pad of the bench |
| RF_OUT   | rf_out   | output, DC-blocked                                                 |
| VDD      | vdd      | draws the bias current                                             |
| VDD_CORE | vdd_core | draws the core current                                             |
| VSS      | vss      | ground of every branch                                             |

The input network is a series branch from RF_IN to an internal gate node and a capacitance from the gate to ground, so the input impedance is Z_in = r_in + j w l_in + 1/(j w c_in). l_in is the degeneration that M1 sees (Ls and the VSS_RF pin), r_in holds the real part that gm Ls/Cgs and the losses give, and c_in sets the reactance at 2.44 GHz. The fit is exact at 2.44 GHz only, because the reactance of the pin rises more slowly across the band than a series L and C.

The control voltage v is the voltage across c_in. The drain current is i_d = gm v + gm3 v^3, so one tone of amplitude V gives the fundamental (gm + 0.75 gm3 V^2) V, and two tones of V each give third-order products of 0.75 |gm3| V^3. gm3 is negative and is fitted to the transistors' compression down to the 1 dB point, so the intercept at the gate is V_IIP3 = sqrt(4 gm / (3 |gm3|)).

The drain node holds g_tank, c_tank and l_tank in parallel to ground, and c_out couples it to RF_OUT. Two white noise currents sit at the drain: the channel noise 4 k T gamma gm and the tank noise 4 k T g_tank, both at the circuit temperature. gamma is set so that the model's noise figure at 2.44 GHz equals that of the transistors. The supply pins draw the constant currents i_core from VDD_CORE and i_bias from VDD, taken from the operating point of the transistors.

## 2 Run

This page and its plots are written by `make model-records` (sweeps/model_records.tcl), here from the run of 2026-12-24 15:40 UTC, which took 119 s of wall time. It ran the model bench at each corner, two at a time, as listed in the following table, and then simulated the model alone in plain ngspice decks (sweeps/decks) with each corner's card, the gate coil coil_gate from the run's netlist, the card's RF_IN pad capacitance, a 50 ohm source and a 50 ohm load, at the corner's temperature and supplies.

| Corner  | Command                                                                                      | Exit status | Wall time | Netlists                                | Result    |
| ------- | -------------------------------------------------------------------------------------------- | ----------- | --------- | --------------------------------------- | --------- |
| tt      | `signoff sim signoff/lna.toml model --corner tt -j 1 --out build/model_records/tt`           | 0           | 48 s      | Schematic of coils, lna_ctrl, coil_gate | card read |
| ss_hot  | `signoff sim signoff/lna.toml model --corner ss_hot -j 1 --out build/model_records/ss_hot`   | 0           | 49 s      | Schematic of coils, lna_ctrl, coil_gate | card read |
| ss_cold | `signoff sim signoff/lna.toml model --corner ss_cold -j 1 --out build/model_records/ss_cold` | 0           | 44 s      | Schematic of coils, lna_ctrl, coil_gate | card read |
| ff_cold | `signoff sim signoff/lna.toml model --corner ff_cold -j 1 --out build/model_records/ff_cold` | 0           | 44 s      | Schematic of coils, lna_ctrl, coil_gate | card read |

Every figure on this page comes from the model with its fitted card, except the transistor rows of section 3. Those come from the model bench's own runs of the extracted lna_core and lna_bias with the schematics of the coils, coil_gate and lna_ctrl, in the package model of the macro's benches.

## 3 Parameters and Agreement

The cards of the run hold the following parameters.

| Parameter         | Unit   | tt     | ss_hot | ss_cold | ff_cold |
| ----------------- | ------ | ------ | ------ | ------- | ------- |
| r_in              | ohm    | 56.66  | 57.24  | 59.17   | 52.55   |
| l_in              | nH     | 1.145  | 1.142  | 1.145   | 1.148   |
| c_in              | pF     | 0.3361 | 0.3414 | 0.3285  | 0.3301  |
| gm                | mS     | 25.64  | 24.76  | 26.76   | 25.26   |
| gm3               | mA/V^3 | -57.63 | -61.90 | -80.84  | -44.16  |
| gamma             |        | 0.924  | 0.991  | 0.880   | 0.858   |
| g_tank            | mS     | 2.636  | 3.119  | 3.084   | 2.260   |
| c_tank            | pF     | 0.3814 | 0.3689 | 0.3733  | 0.3777  |
| l_tank            | nH     | 7.165  | 7.462  | 7.424   | 6.959   |
| c_out             | pF     | 2.053  | 2.313  | 2.311   | 1.816   |
| i_core            | mA     | 4.488  | 4.376  | 4.617   | 4.652   |
| i_bias            | mA     | 0.545  | 0.521  | 0.549   | 0.580   |
| RF_IN pad (bench) | pF     | 0.150  | 0.150  | 0.150   | 0.150   |

The model bench printed the following figures at each corner. The transistor rows are the extracted netlists, the model rows the fitted card in the same environment. The model's IP1dB is read from 2 dB steps and its NF equals the transistors' by the fit of gamma.

| Figure                             | tt     | ss_hot | ss_cold | ff_cold |
| ---------------------------------- | ------ | ------ | ------- | ------- |
| S21 at 2.44 GHz, model (dB)        | 12.112 | 11.347 | 12.220  | 12.665  |
| S21 at 2.44 GHz, transistors (dB)  | 12.218 | 11.471 | 12.344  | 12.749  |
| S21 difference (dB)                | 0.1063 | 0.1237 | 0.1238  | 0.0843  |
| IP1dB, model (dBm)                 | -12.31 | -12.66 | -13.63  | -11.61  |
| IP1dB, transistors (dBm)           | -11.65 | -11.90 | -13.19  | -11.02  |
| NF at 2.44 GHz, model (dB)         | 1.419  | 1.820  | 1.078   | 1.033   |
| NF at 2.44 GHz, transistors (dB)   | 1.419  | 1.820  | 1.078   | 1.033   |
| IIP3, model, 100 ns two-tone (dBm) | -2.71  | -3.02  | -4.04   | -1.97   |

The largest S21 difference is 0.124 dB at ss_cold, against the specification's limit of 1 dB.

## 4 Frequency Response

The model alone gives the following figures in the band, from sp in 10 MHz steps and .noise with the source resistor at 290 K. Its S21 and NF at 2.44 GHz repeat the bench's model figures, which checks that the decks place the model as the bench does.

| Corner  | S21 at 2.44 GHz (dB) | worst S11, 2.40 to 2.48 GHz (dB) | NF at 2.44 GHz (dB) |
| ------- | -------------------- | -------------------------------- | ------------------- |
| tt      | 12.112               | -12.91 at 2.40 GHz               | 1.419               |
| ss_hot  | 11.347               | -13.44 at 2.40 GHz               | 1.820               |
| ss_cold | 12.220               | -12.87 at 2.40 GHz               | 1.078               |
| ff_cold | 12.665               | -11.52 at 2.40 GHz               | 1.033               |

![model S21 and S11 against frequency](img/model_s21.png)

![model NF against frequency](img/model_nf.png)

The dotted lines mark the band. Away from 2.44 GHz the model's input network departs from the transistors' (section 1), so S11 and NF outside the band are those of the model, not of the macro.

## 5 Compression

A 2.44 GHz tone is stepped in 1 dB steps from -30 dBm of available power, each step 16 periods long and read over its last 10, as in the p1db bench. The following table gives the input 1 dB point of the model from these steps beside the bench's figures (2 dB steps).

| Corner  | gain at -30 dBm (dB) | IP1dB, 1 dB steps, model (dBm) | IP1dB, bench, model (dBm) | IP1dB, bench, transistors (dBm) |
| ------- | -------------------- | ------------------------------ | ------------------------- | ------------------------------- |
| tt      | 12.09                | -12.28                         | -12.31                    | -11.65                          |
| ss_hot  | 11.32                | -12.59                         | -12.66                    | -11.90                          |
| ss_cold | 12.19                | -13.59                         | -13.63                    | -13.19                          |
| ff_cold | 12.65                | -11.56                         | -11.61                    | -11.02                          |

![model gain against input power](img/model_gain.png)

The cubic is fitted only down to the 1 dB point. Beyond it the cubic term approaches the linear one and the gain falls steeply, so the model should not be used more than a few dB past its 1 dB point.

## 6 Intermodulation

At tt the model is driven by two tones of equal available power at 2.44 and 2.45 GHz through the 50 ohm source and the gate coil. The output is sampled every 20 ps over 1 us after 100 ns of settling, resampled from transient steps of exactly 1 ps, and the window holds whole cycles of both tones and of the products at 2.43 and 2.46 GHz. A DFT at each of these frequencies gives the powers in the following table. IIP3 is the input power per tone plus half the distance of each product below its neighbouring tone (2.43 GHz below 2.44 GHz for the lower side, 2.46 GHz below 2.45 GHz for the upper), and the figure is the lower of the two sides. The bench reads the lower side only.

| Input per tone (dBm) | P 2.44 GHz (dBm) | P 2.45 GHz (dBm) | P 2.43 GHz (dBm) | P 2.46 GHz (dBm) | IIP3 lower (dBm) | IIP3 upper (dBm) | 2.44 GHz slope | 2.43 GHz slope |
| -------------------- | ---------------- | ---------------- | ---------------- | ---------------- | ---------------- | ---------------- | -------------- | -------------- |
| -45                  | -32.89           | -32.93           | -117.50          | -117.57          | -2.695           | -2.683           |                |                |
| -40                  | -27.89           | -27.94           | -102.50          | -102.57          | -2.697           | -2.684           | 0.999          | 3.000          |
| -35                  | -22.90           | -22.95           | -87.50           | -87.57           | -2.702           | -2.689           | 0.998          | 3.000          |
| -30                  | -17.94           | -17.98           | -72.50           | -72.57           | -2.718           | -2.706           | 0.993          | 3.000          |
| -25                  | -13.04           | -13.09           | -57.50           | -57.57           | -2.771           | -2.759           | 0.979          | 3.000          |
| -20                  | -8.39            | -8.43            | -42.50           | -42.57           | -2.943           | -2.931           | 0.931          | 3.000          |
| -15                  | -4.57            | -4.62            | -27.50           | -27.57           | -3.535           | -3.525           | 0.763          | 3.000          |
| -10                  | -4.95            | -5.02            | -12.50           | -12.57           | -6.224           | -6.225           | -0.076         | 3.000          |

From -45 to -30 dBm per tone, the least-squares slope of the 2.43 GHz product is 3.000 dB/dB, that of the 2.46 GHz product 3.000 and that of the 2.44 GHz tone 0.997, so the products rise 3:1 against the tones below compression. The slopes in the table are taken from the level before, in dB/dB. Between the two highest levels the 2.44 GHz tone changes by -0.08 dB per dB and the 2.43 GHz product by 3.00 dB per dB. The gate voltage of the model is a linear function of the source, so its products stay 0.75 |gm3| V^3 at every level, and only the compression of the tones lowers the extrapolated IIP3 there.

The following table compares the IIP3 of the model from the bench, whose window is 100 ns after 20 ns, with the one from the long spectrum at -30 dBm per tone. The specification's stretch goal is at least -10 dBm.

| Corner  | IIP3, bench (dBm) | IIP3, 1 us spectrum (dBm) | Side  |
| ------- | ----------------- | ------------------------- | ----- |
| tt      | -2.710            | -2.718                    | lower |
| ss_hot  | -3.023            | not run                   |       |
| ss_cold | -4.043            | not run                   |       |
| ff_cold | -1.973            | not run                   |       |

![two-tone output spectrum of the model](img/model_spectrum.png)

Every other bin from 2.40 to 2.49 GHz lies at or below -179.3 dBm, 161 dB below the tones, which includes the fifth-order products at 2.42 and 2.47 GHz.
