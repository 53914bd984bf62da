# Mismatch Sweeps of the Bias Trim and Sense Copy

The tester trims the core current to 4.5 mA with the 4-bit code at 27 C and 1.8 V, and the sense copy delivers one tenth of the core current to ATEST in test mode. The sign-off rows hold both over a short fixed-seed mismatch run. The sweeps below repeat the trim and sense benches over more samples at tt, ss_cold and ff_cold, outside CI.

## 1 Run

This is a 20-sample run, made with `make mc MC_SAMPLES=20 MC_JOBS=2` on Thu Dec 24 06:25:04 UTC 2026. Each corner and bench ran as `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 20 -j 2 --out build/mc/CORNER/BENCH`. Sample k is drawn with ngspice seed k (`.option seed=k` in its deck), the default draw of `signoff sim`, so every run repeats exactly. The netlists are those that signoff reported for each run, given in the following table with the exit status and wall time.

| Corner  | Bench | Samples | Printed every figure | signoff exit | Wall time | Netlists                                                    |
| ------- | ----- | ------- | -------------------- | ------------ | --------- | ----------------------------------------------------------- |
| tt      | trim  | 20      | 20                   | 0            | 28 s      | Schematic of lna_core, lna_bias, coils, lna_ctrl            |
| tt      | sense | 20      | 20                   | 0            | 24 s      | Schematic of coil_gate, lna_core, lna_bias, lna_ctrl, coils |
| ss_cold | trim  | 20      | 20                   | 0            | 29 s      | Schematic of lna_core, lna_bias, coils, lna_ctrl            |
| ss_cold | sense | 20      | 20                   | 0            | 24 s      | Schematic of coil_gate, lna_core, lna_bias, lna_ctrl, coils |
| ff_cold | trim  | 20      | 20                   | 0            | 32 s      | Schematic of lna_core, lna_bias, coils, lna_ctrl            |
| ff_cold | sense | 20      | 20                   | 0            | 30 s      | Schematic of coil_gate, lna_core, lna_bias, lna_ctrl, coils |

The rows of each run were judged by signoff as follows.

| Corner  | Row            | Verdict                                                                                               |
| ------- | -------------- | ----------------------------------------------------------------------------------------------------- |
| tt      | trim           | met on the schematic: 1.9222 % (at most 5) at tt sample 20; 20 values from 0.5265 to 1.9222           |
| tt      | trim_untrimmed | measured on the schematic: 1.017 % (no limit) at tt sample 1; 20 values from -1.8362 to 10.527        |
| tt      | trim_drift     | measured on the schematic: 2.7081 % (no limit) at tt sample 1; 20 values from 2.6138 to 3.5145        |
| tt      | sense          | met on the schematic: 4.99519 % (at most 10) at tt sample 15; 20 values from 0.12685 to 4.9952        |
| ss_cold | trim           | met on the schematic: 1.7024 % (at most 5) at ss_cold sample 11; 20 values from 0.2758 to 1.7024      |
| ss_cold | trim_untrimmed | measured on the schematic: -11.6186 % (no limit) at ss_cold sample 1; 20 values from -14.291 to -2.47 |
| ss_cold | trim_drift     | measured on the schematic: 2.6453 % (no limit) at ss_cold sample 1; 20 values from 2.5081 to 3.3697   |
| ss_cold | sense          | met on the schematic: 6.51047 % (at most 10) at ss_cold sample 15; 20 values from 0.038659 to 6.5105  |
| ff_cold | trim           | met on the schematic: 2.9317 % (at most 5) at ff_cold sample 9; 20 values from 1.0824 to 2.9317       |
| ff_cold | trim_untrimmed | measured on the schematic: 22.1257 % (no limit) at ff_cold sample 1; 20 values from 19.176 to 31.7    |
| ff_cold | trim_drift     | measured on the schematic: 1.9989 % (no limit) at ff_cold sample 1; 20 values from 1.7189 to 3.5181   |
| ff_cold | sense          | met on the schematic: 7.21305 % (at most 10) at ff_cold sample 17; 20 values from 0.31499 to 7.213    |

signoff names the first sample of a row that has no limit, so section 2 gives the spread of those rows.

## 2 Trim

The following table gives the trim figures over the samples that printed every figure. Sigma is the sample standard deviation. The worst value is the largest magnitude of an error, a drift or the drain difference, the lowest drain voltage, and the code farthest from the mid code 8. vd_m1_v and vd_mb_v are each the lowest over 1.62, 1.8 and 1.98 V, so vd_m1_minus_vd_mb is the difference of those two lows.

| Corner  | Figure              | Unit | Samples | Mean   | Sigma   | Least  | Greatest | Worst  | At sample |
| ------- | ------------------- | ---- | ------- | ------ | ------- | ------ | -------- | ------ | --------- |
| tt      | error_pct           | %    | 20      | 1.206  | 0.436   | 0.5265 | 1.922    | 1.922  | 20        |
| tt      | untrimmed_error_pct | %    | 20      | 4.576  | 3.23    | -1.836 | 10.53    | 10.53  | 18        |
| tt      | drift_pct           | %    | 20      | 3.019  | 0.253   | 2.614  | 3.514    | 3.514  | 6         |
| tt      | code                |      | 20      | 6.65   | 1.04    | 5      | 9        | 5      | 6         |
| tt      | vd_m1_v             | V    | 20      | 0.3788 | 0.00563 | 0.3677 | 0.3857   | 0.3677 | 15        |
| tt      | vd_mb_v             | V    | 20      | 0.3896 | 0.00609 | 0.3751 | 0.3968   | 0.3751 | 15        |
| tt      | vd_m1_minus_vd_mb   | mV   | 20      | -10.75 | 2.43    | -14.9  | -7.4     | -14.9  | 7         |
| ss_cold | error_pct           | %    | 20      | 0.9119 | 0.455   | 0.2758 | 1.702    | 1.702  | 11        |
| ss_cold | untrimmed_error_pct | %    | 20      | -8.147 | 3.1     | -14.29 | -2.47    | -14.29 | 15        |
| ss_cold | drift_pct           | %    | 20      | 2.974  | 0.237   | 2.508  | 3.37     | 3.37   | 18        |
| ss_cold | code                |      | 20      | 10.8   | 1.15    | 9      | 13       | 13     | 15        |
| ss_cold | vd_m1_v             | V    | 20      | 0.3352 | 0.00541 | 0.3248 | 0.3425   | 0.3248 | 17        |
| ss_cold | vd_mb_v             | V    | 20      | 0.3584 | 0.00603 | 0.3444 | 0.3652   | 0.3444 | 15        |
| ss_cold | vd_m1_minus_vd_mb   | mV   | 20      | -23.22 | 2.56    | -27.3  | -19.2    | -27.3  | 7         |
| ff_cold | error_pct           | %    | 20      | 1.937  | 0.554   | 1.082  | 2.932    | 2.932  | 9         |
| ff_cold | untrimmed_error_pct | %    | 20      | 25.58  | 3.26    | 19.18  | 31.7     | 31.7   | 18        |
| ff_cold | drift_pct           | %    | 20      | 2.635  | 0.487   | 1.719  | 3.518    | 3.518  | 18        |
| ff_cold | code                |      | 20      | 1.5    | 0.827   | 0      | 3        | 0      | 10        |
| ff_cold | vd_m1_v             | V    | 20      | 0.4538 | 0.00585 | 0.4424 | 0.4616   | 0.4424 | 17        |
| ff_cold | vd_mb_v             | V    | 20      | 0.4392 | 0.00569 | 0.4262 | 0.4465   | 0.4262 | 17        |
| ff_cold | vd_m1_minus_vd_mb   | mV   | 20      | 14.59  | 2.24    | 10.7   | 17.5     | 17.5   | 16        |

## 3 Sense Copy

The following table gives the sense error over the samples that printed it.

| Corner  | Figure    | Unit | Samples | Mean  | Sigma | Least   | Greatest | Worst | At sample |
| ------- | --------- | ---- | ------- | ----- | ----- | ------- | -------- | ----- | --------- |
| tt      | error_pct | %    | 20      | 1.939 | 1.47  | 0.1268  | 4.995    | 4.995 | 15        |
| ss_cold | error_pct | %    | 20      | 2.408 | 1.74  | 0.03866 | 6.51     | 6.51  | 15        |
| ff_cold | error_pct | %    | 20      | 3.273 | 2     | 0.315   | 7.213    | 7.213 | 17        |

## 4 Flagged Samples

A sample is flagged when the trim takes code 0 or 15, the ends of its range, when a figure lies outside a row of the configuration, or when its run failed or printed no figure. The rows and their limits are read from the configuration and given in the following table.

| Row   | Figure          | Limit        |
| ----- | --------------- | ------------ |
| trim  | trim.error_pct  | at most 5 %  |
| sense | sense.error_pct | at most 10 % |

The flagged samples are counted in the following table.

| Corner  | Bench | Samples | Code 0 | Code 15 | Outside a limit | Failed |
| ------- | ----- | ------- | ------ | ------- | --------------- | ------ |
| tt      | trim  | 20      | 0      | 0       | 0               | 0      |
| tt      | sense | 20      | 0      | 0       | 0               | 0      |
| ss_cold | trim  | 20      | 0      | 0       | 0               | 0      |
| ss_cold | sense | 20      | 0      | 0       | 0               | 0      |
| ff_cold | trim  | 20      | 2      | 0       | 0               | 0      |
| ff_cold | sense | 20      | 0      | 0       | 0               | 0      |

The flagged samples are listed below.

| Corner  | Bench | Sample | Reason |
| ------- | ----- | ------ | ------ |
| ff_cold | trim  | 10     | code 0 |
| ff_cold | trim  | 18     | code 0 |
