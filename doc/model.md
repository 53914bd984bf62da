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

The drain node holds g_tank and c_tank in parallel to ground beside the load coil's branch, l_tank in series with r_tank, and c_out couples it to RF_OUT. r_tank holds the coil's own loss and that of its return through VDD_CORE, its damped decoupling and its bond, and the branch is taken from the load coil's own voltage and current at 2.44 GHz. Two white noise currents sit at the drain, the channel noise 4 k T gamma gm and the tank noise 4 k T g_tank (none where g_tank is negative, as the devices' feedback can make it with a drain far from resonance), and the coil branch carries the noise voltage 4 k T r_tank, all at the circuit temperature. gamma is set so that the model's noise figure at 2.44 GHz equals that of the transistors. The supply pins draw the constant currents i_core from VDD_CORE and i_bias from VDD, taken from the operating point of the transistors.

## 2 Run

This page and its plots were written by `make model-records` (sweeps/model_records.tcl) on 2026-12-25 09:32 UTC. It ran the model bench (model/characterise.tcl) at the four corners in one run of `signoff sim`, and then simulated the model alone in plain ngspice decks (sweeps/decks) with each corner's card. Each deck includes the run's own header.spice and cells.spice, so it takes the corner's temperature and supplies and the gate coil coil_gate exactly as the bench did, and it adds the card's RF_IN pad capacitance, the 1 nH bond, a 50 ohm source and a 50 ohm load.

The scratch configuration adds stretch rows without a limit for the bench's transistor figures and the model's IP1dB and NF, so that signoff writes them into spec/values.csv. The scratch configuration build/model_records/model_records.toml includes signoff/lna.toml. It was run as `signoff sim build/model_records/model_records.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/model_records/run`, which exited with status 0 after 375 s (its output is in build/model_records/run.log). signoff exits 1 when a row misses, and the verdict of every row is the one in the table below, as signoff wrote it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model S21 against transistor S21 at 2.44 GHz, same corner | at most 1 | 0.0703 | dB | ss_cold | 0.0544 | 0.0703 | met on the schematic |
| input third-order intercept from the model | at least -10 | -3.507 | dBm | ss_cold | -3.507 | -1.181 | met on the schematic (stretch) |
| S21 of the model at 2.44 GHz, from its parameters at the same corner | at least 8 | 9.816 | dB | ss_hot | 9.816 | 11.251 | met on the schematic |
| S21 at 2.44 GHz, transistors (dB) | no limit | 10.594 |  | tt | 9.757 | 11.19 | measured on the schematic (stretch) |
| IP1dB, model (dBm) | no limit | -11.601 |  | tt | -13.159 | -10.868 | measured on the schematic (stretch) |
| IP1dB, transistors (dBm) | no limit | -10.775 |  | tt | -12.338 | -9.956 | measured on the schematic (stretch) |
| NF at 2.44 GHz, model (dB) | no limit | 1.487 |  | tt | 1.05 | 1.966 | measured on the schematic (stretch) |
| NF at 2.44 GHz, transistors (dB) | no limit | 1.487 |  | tt | 1.05 | 1.966 | measured on the schematic (stretch) |

The status of every row reads "on the schematic", and the netlist column of spec/values.csv "schematic", while the cells.spice of every run folder names lna_core, lna_bias, rf_pad as extracted by Magic. The coils, coil_gate and lna_ctrl have no layout. No row of signoff judges the model alone, so sections 4 to 6 are the project's own runs and computations, with no verdict. No other bench was run and no mismatch sample was drawn.

## 3 Parameters and Agreement

The cards (lna_model.mod in each run folder) hold the following parameters.

| Parameter         | Unit   | tt     | ss_hot | ss_cold | ff_cold |
| ----------------- | ------ | ------ | ------ | ------- | ------- |
| r_in              | ohm    | 48.59  | 49.71  | 50.26   | 44.54   |
| l_in              | nH     | 1.122  | 1.122  | 1.123   | 1.122   |
| c_in              | pF     | 0.3496 | 0.3506 | 0.3418  | 0.3473  |
| gm                | mS     | 25.18  | 24.22  | 26.08   | 24.90   |
| gm3               | mA/V^3 | -46.59 | -49.34 | -68.33  | -35.73  |
| gamma             |        | 0.977  | 1.081  | 0.955   | 0.873   |
| g_tank            | mS     | 2.630  | 3.593  | 3.455   | 1.815   |
| c_tank            | pF     | 0.6272 | 0.6460 | 0.6475  | 0.5873  |
| r_tank            | ohm    | 21.30  | 20.45  | 20.51   | 22.50   |
| l_tank            | nH     | 6.451  | 6.540  | 6.528   | 6.357   |
| c_out             | pF     | 2.177  | 2.445  | 2.445   | 1.907   |
| i_core            | mA     | 4.488  | 4.376  | 4.617   | 4.652   |
| i_bias            | mA     | 0.545  | 0.521  | 0.549   | 0.580   |
| RF_IN pad (bench) | pF     | 0.171  | 0.183  | 0.178   | 0.160   |

The following figures are the bench's, from the run's spec/values.csv. The transistor rows are the extracted netlists, the model rows the fitted card in the same environment. The model's IP1dB is read from 2 dB steps and its NF equals the transistors' by the fit of gamma. The verdicts of model_s21, model_gain and iip3 are those of section 2.

| Figure                             | tt      | ss_hot  | ss_cold | ff_cold |
| ---------------------------------- | ------- | ------- | ------- | ------- |
| S21 difference (dB)                | 0.0544  | 0.0584  | 0.0703  | 0.0611  |
| S21 at 2.44 GHz, model (dB)        | 10.648  | 9.816   | 10.685  | 11.251  |
| S21 at 2.44 GHz, transistors (dB)  | 10.594  | 9.757   | 10.614  | 11.190  |
| IP1dB, model (dBm)                 | -11.601 | -11.824 | -13.159 | -10.868 |
| IP1dB, transistors (dBm)           | -10.775 | -11.090 | -12.338 | -9.956  |
| NF at 2.44 GHz, model (dB)         | 1.487   | 1.966   | 1.159   | 1.050   |
| NF at 2.44 GHz, transistors (dB)   | 1.487   | 1.966   | 1.159   | 1.050   |
| IIP3, model, 100 ns two-tone (dBm) | -1.953  | -2.220  | -3.507  | -1.181  |

## 4 Frequency Response

The model alone gives the following figures in the band, from sp in 10 MHz steps and .noise with the source resistor at 290 K. Its S21 and NF at 2.44 GHz repeat the bench's model figures, which checks that the decks place the model as the bench does.

| Corner  | S21 at 2.44 GHz (dB) | worst S11, 2.40 to 2.48 GHz (dB) | NF at 2.44 GHz (dB) |
| ------- | -------------------- | -------------------------------- | ------------------- |
| tt      | 10.648               | -9.90 at 2.40 GHz                | 1.487               |
| ss_hot  | 9.816                | -9.91 at 2.40 GHz                | 1.966               |
| ss_cold | 10.685               | -9.77 at 2.40 GHz                | 1.159               |
| ff_cold | 11.251               | -9.16 at 2.40 GHz                | 1.050               |

![model S21 and S11 against frequency](img/model_s21.png)

![model NF against frequency](img/model_nf.png)

The dotted lines mark the band. Away from 2.44 GHz the model's input network departs from the transistors' (section 1), so S11 and NF outside the band are those of the model, not of the macro.

## 5 Compression

A 2.44 GHz tone is stepped in 1 dB steps from -30 dBm of available power, each step 16 periods long and read over its last 10, as in the p1db bench. The following table gives the input 1 dB point of the model from these steps beside the bench's figures (2 dB steps, from spec/values.csv).

| Corner  | gain at -30 dBm (dB) | IP1dB, 1 dB steps, model (dBm) | IP1dB, bench, model (dBm) | IP1dB, bench, transistors (dBm) |
| ------- | -------------------- | ------------------------------ | ------------------------- | ------------------------------- |
| tt      | 10.63                | -11.55                         | -11.60                    | -10.78                          |
| ss_hot  | 9.80                 | -11.80                         | -11.82                    | -11.09                          |
| ss_cold | 10.66                | -13.04                         | -13.16                    | -12.34                          |
| ff_cold | 11.24                | -10.78                         | -10.87                    | -9.96                           |

![model gain against input power](img/model_gain.png)

The cubic is fitted only down to the 1 dB point. Beyond it the cubic term approaches the linear one and the gain falls steeply, so the model should not be used more than a few dB past its 1 dB point.

## 6 Intermodulation

At tt the model is driven by two tones of equal available power at 2.44 and 2.45 GHz through the 50 ohm source and the gate coil. The output is sampled every 20 ps over 1 us after 100 ns of settling, resampled from transient steps of exactly 1 ps, and the window holds whole cycles of both tones and of the products at 2.43 and 2.46 GHz. A DFT at each of these frequencies gives the powers in the following table. IIP3 is the input power per tone plus half the distance of each product below its neighbouring tone (2.43 GHz below 2.44 GHz for the lower side, 2.46 GHz below 2.45 GHz for the upper), and the figure is the lower of the two sides. The bench reads the lower side only.

| Input per tone (dBm) | P 2.44 GHz (dBm) | P 2.45 GHz (dBm) | P 2.43 GHz (dBm) | P 2.46 GHz (dBm) | IIP3 lower (dBm) | IIP3 upper (dBm) | 2.44 GHz slope | 2.43 GHz slope |
| -------------------- | ---------------- | ---------------- | ---------------- | ---------------- | ---------------- | ---------------- | -------------- | -------------- |
| -45                  | -34.35           | -34.39           | -120.47          | -120.52          | -1.944           | -1.938           |                |                |
| -40                  | -29.36           | -29.39           | -105.47          | -105.52          | -1.945           | -1.939           | 0.999          | 3.000          |
| -35                  | -24.37           | -24.40           | -90.47           | -90.52           | -1.950           | -1.943           | 0.998          | 3.000          |
| -30                  | -19.39           | -19.43           | -75.47           | -75.52           | -1.964           | -1.957           | 0.994          | 3.000          |
| -25                  | -14.48           | -14.52           | -60.47           | -60.52           | -2.008           | -2.002           | 0.982          | 3.000          |
| -20                  | -9.77            | -9.81            | -45.47           | -45.52           | -2.151           | -2.146           | 0.943          | 3.000          |
| -15                  | -5.74            | -5.79            | -30.47           | -30.52           | -2.639           | -2.635           | 0.805          | 3.000          |
| -10                  | -4.84            | -4.90            | -15.47           | -15.52           | -4.687           | -4.690           | 0.181          | 3.000          |

From -45 to -30 dBm per tone, the least-squares slope of the 2.43 GHz product is 3.000 dB/dB, that of the 2.46 GHz product 3.000 and that of the 2.44 GHz tone 0.997, so the products rise 3:1 against the tones below compression. The slopes in the table are taken from the level before, in dB/dB. The gate voltage of the model is a linear function of the source, so its products stay 0.75 |gm3| V^3 at every level, and only the compression of the tones lowers the extrapolated IIP3 at the highest levels.

The following table compares the IIP3 of the model from the bench (spec/values.csv), whose window is 100 ns after 20 ns, with the one from the long spectrum at -30 dBm per tone. The specification's stretch goal is at least -10 dBm, and its verdict is the one in section 2.

| Corner  | IIP3, bench (dBm) | IIP3, 1 us spectrum (dBm) | Side  |
| ------- | ----------------- | ------------------------- | ----- |
| tt      | -1.953            | -1.964                    | lower |
| ss_hot  | -2.220            | not run                   |       |
| ss_cold | -3.507            | not run                   |       |
| ff_cold | -1.181            | not run                   |       |

![two-tone output spectrum of the model](img/model_spectrum.png)

Every other bin from 2.40 to 2.49 GHz lies at or below -179.9 dBm, 160 dB below the tones, which includes the fifth-order products at 2.42 and 2.47 GHz.

## 7 Sources and Changes

The parameters come from the cards, the agreement figures and the bench's IP1dB and IIP3 from spec/values.csv, and sections 4 to 6 from the project's own decks and DFT. The earlier page was made from four signoff runs, one for each corner, and its bench figures were read from the bench's printed lines. This page comes from one run, its decks take the corner from the run's header.spice in place of the configuration, and the page quotes signoff's row table. The figures that the earlier page also gave are unchanged.
