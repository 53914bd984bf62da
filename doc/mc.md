# Mismatch Sweeps of the Bias Trim and Sense Copy

The tester trims the core current to 4.5 mA with the 4-bit code at 27 C and 1.8 V, and the sense copy delivers one tenth of the core current to ATEST in test mode. The sign-off rows hold both over a short fixed-seed mismatch run. The sweeps below repeat the trim and sense benches over more samples at tt, ss_cold and ff_cold, outside CI.

## 1 Run

This is a 200-sample run, made with `make mc MC_SAMPLES=200 MC_JOBS=4` on Thu Dec 24 07:17:54 UTC 2026. Each corner and bench ran as `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 200 -j 4 --out build/mc/CORNER/BENCH`. Sample k is drawn with ngspice seed k (`.option seed=k` in its deck), the default draw of `signoff sim`, so every run repeats exactly. The netlists are those that signoff reported for each run, given in the following table with the exit status and wall time.

| Corner  | Bench | Samples | Printed every figure | signoff exit | Wall time | Netlists                                |
| ------- | ----- | ------- | -------------------- | ------------ | --------- | --------------------------------------- |
| tt      | trim  | 200     | 200                  | 0            | 239 s     | Schematic of coils, lna_ctrl            |
| tt      | sense | 200     | 200                  | 1            | 199 s     | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold | trim  | 200     | 200                  | 0            | 234 s     | Schematic of coils, lna_ctrl            |
| ss_cold | sense | 200     | 200                  | 1            | 224 s     | Schematic of coil_gate, lna_ctrl, coils |
| ff_cold | trim  | 200     | 200                  | 0            | 237 s     | Schematic of coils, lna_ctrl            |
| ff_cold | sense | 200     | 200                  | 1            | 224 s     | Schematic of coil_gate, lna_ctrl, coils |

The rows of each run were judged by signoff as follows.

| Corner  | Row            | Verdict                                                                                                                |
| ------- | -------------- | ---------------------------------------------------------------------------------------------------------------------- |
| tt      | trim           | met on the schematic: 1.989 % (at most 5) at tt sample 51; 200 values from 0.1678 to 1.989                             |
| tt      | trim_untrimmed | measured on the schematic: 1.911 % (no limit) at tt sample 1; 200 values from -5.25 to 13.028                          |
| tt      | trim_drift     | measured on the schematic: 2.827 % (no limit) at tt sample 1; 200 values from 2.4185 to 3.582                          |
| tt      | sense          | missed on the schematic: 10.1216 % (at most 10) at tt sample 134; 200 values from 0.0092816 to 10.122, 1 outside       |
| ss_cold | trim           | met on the schematic: 1.7149 % (at most 5) at ss_cold sample 189; 200 values from 0.1845 to 1.7149                     |
| ss_cold | trim_untrimmed | measured on the schematic: -9.6572 % (no limit) at ss_cold sample 1; 200 values from -16.49 to 1.2078                  |
| ss_cold | trim_drift     | measured on the schematic: 2.8678 % (no limit) at ss_cold sample 1; 200 values from 2.3731 to 3.5858                   |
| ss_cold | sense          | missed on the schematic: 11.015 % (at most 10) at ss_cold sample 134; 200 values from 0.004303 to 11.015, 1 outside    |
| ff_cold | trim           | met on the schematic: 2.2983 % (at most 5) at ff_cold sample 151; 200 values from 0.2807 to 2.2983                     |
| ff_cold | trim_untrimmed | measured on the schematic: 18.1241 % (no limit) at ff_cold sample 1; 200 values from 10.759 to 28.036                  |
| ff_cold | trim_drift     | measured on the schematic: 2.7326 % (no limit) at ff_cold sample 1; 200 values from 1.8194 to 4.4291                   |
| ff_cold | sense          | missed on the schematic: 10.2952 % (at most 10) at ff_cold sample 134; 200 values from 0.00094428 to 10.295, 1 outside |

signoff names the first sample of a row that has no limit, so section 2 gives the spread of those rows.

## 2 Trim

The following table gives the trim figures over the samples that printed every figure. Sigma is the sample standard deviation. The worst value is the largest magnitude of an error, a drift or the drain difference, the lowest drain voltage, and the code farthest from the mid code 8. vd_m1_v and vd_mb_v are each the lowest over 1.62, 1.8 and 1.98 V, so vd_m1_minus_vd_mb is the difference of those two lows.

| Corner  | Figure              | Unit | Samples | Mean   | Sigma   | Least  | Greatest | Worst  | At sample |
| ------- | ------------------- | ---- | ------- | ------ | ------- | ------ | -------- | ------ | --------- |
| tt      | error_pct           | %    | 200     | 0.952  | 0.485   | 0.1678 | 1.989    | 1.989  | 51        |
| tt      | untrimmed_error_pct | %    | 200     | 3.299  | 3.16    | -5.25  | 13.03    | 13.03  | 31        |
| tt      | drift_pct           | %    | 200     | 2.909  | 0.213   | 2.418  | 3.582    | 3.582  | 198       |
| tt      | code                |      | 200     | 7.015  | 0.985   | 4      | 10       | 4      | 31        |
| tt      | vd_m1_v             | V    | 200     | 0.335  | 0.00617 | 0.3197 | 0.3545   | 0.3197 | 196       |
| tt      | vd_mb_v             | V    | 200     | 0.3458 | 0.00664 | 0.3284 | 0.3664   | 0.3284 | 23        |
| tt      | vd_m1_minus_vd_mb   | mV   | 200     | -10.78 | 2.46    | -17.2  | -4.5     | -17.2  | 142       |
| ss_cold | error_pct           | %    | 200     | 0.9075 | 0.437   | 0.1845 | 1.715    | 1.715  | 189       |
| ss_cold | untrimmed_error_pct | %    | 200     | -8.267 | 3.07    | -16.49 | 1.208    | -16.49 | 28        |
| ss_cold | drift_pct           | %    | 200     | 2.955  | 0.217   | 2.373  | 3.586    | 3.586  | 31        |
| ss_cold | code                |      | 200     | 10.85  | 1.08    | 8      | 14       | 14     | 28        |
| ss_cold | vd_m1_v             | V    | 200     | 0.3214 | 0.00634 | 0.3053 | 0.3402   | 0.3053 | 196       |
| ss_cold | vd_mb_v             | V    | 200     | 0.3302 | 0.00681 | 0.3119 | 0.3505   | 0.3119 | 23        |
| ss_cold | vd_m1_minus_vd_mb   | mV   | 200     | -8.756 | 2.55    | -15.4  | -2.1     | -15.4  | 142       |
| ff_cold | error_pct           | %    | 200     | 1.28   | 0.605   | 0.2807 | 2.298    | 2.298  | 151       |
| ff_cold | untrimmed_error_pct | %    | 200     | 19.19  | 2.99    | 10.76  | 28.04    | 28.04  | 31        |
| ff_cold | drift_pct           | %    | 200     | 2.971  | 0.467   | 1.819  | 4.429    | 4.429  | 31        |
| ff_cold | code                |      | 200     | 2.96   | 0.776   | 1      | 5        | 1      | 31        |
| ff_cold | vd_m1_v             | V    | 200     | 0.3598 | 0.00597 | 0.3447 | 0.38     | 0.3447 | 189       |
| ff_cold | vd_mb_v             | V    | 200     | 0.3708 | 0.00635 | 0.3535 | 0.3916   | 0.3535 | 23        |
| ff_cold | vd_m1_minus_vd_mb   | mV   | 200     | -11    | 2.22    | -16.7  | -5.3     | -16.7  | 172       |

## 3 Sense Copy

The following table gives the sense error over the samples that printed it.

| Corner  | Figure    | Unit | Samples | Mean  | Sigma | Least     | Greatest | Worst | At sample |
| ------- | --------- | ---- | ------- | ----- | ----- | --------- | -------- | ----- | --------- |
| tt      | error_pct | %    | 200     | 2.416 | 1.86  | 0.009282  | 10.12    | 10.12 | 134       |
| ss_cold | error_pct | %    | 200     | 2.633 | 2.05  | 0.004303  | 11.02    | 11.02 | 134       |
| ff_cold | error_pct | %    | 200     | 2.488 | 1.86  | 0.0009443 | 10.3     | 10.3  | 134       |

## 4 Flagged Samples

A sample is flagged when the trim takes code 0 or 15, the ends of its range, when a figure lies outside a row of the configuration, or when its run failed or printed no figure. The rows and their limits are read from the configuration and given in the following table.

| Row   | Figure          | Limit        |
| ----- | --------------- | ------------ |
| trim  | trim.error_pct  | at most 5 %  |
| sense | sense.error_pct | at most 10 % |

The flagged samples are counted in the following table.

| Corner  | Bench | Samples | Code 0 | Code 15 | Outside a limit | Failed |
| ------- | ----- | ------- | ------ | ------- | --------------- | ------ |
| tt      | trim  | 200     | 0      | 0       | 0               | 0      |
| tt      | sense | 200     | 0      | 0       | 1               | 0      |
| ss_cold | trim  | 200     | 0      | 0       | 0               | 0      |
| ss_cold | sense | 200     | 0      | 0       | 1               | 0      |
| ff_cold | trim  | 200     | 0      | 0       | 0               | 0      |
| ff_cold | sense | 200     | 0      | 0       | 1               | 0      |

The flagged samples are listed below.

| Corner  | Bench | Sample | Reason                                     |
| ------- | ----- | ------ | ------------------------------------------ |
| tt      | sense | 134    | error_pct 10.12 against sense at most 10 % |
| ss_cold | sense | 134    | error_pct 11.02 against sense at most 10 % |
| ff_cold | sense | 134    | error_pct 10.3 against sense at most 10 %  |
