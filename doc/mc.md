# Mismatch Sweeps of the Bias Trim and Sense Copy

The tester trims the core current to 4.5 mA with the 4-bit code at 27 C and 1.8 V, and the sense copy delivers one tenth of the core current to ATEST in test mode. The sign-off rows hold both over a short fixed-seed mismatch run. The sweeps below repeat the trim and sense benches over more samples at tt, ss_cold and ff_cold, outside CI.

## 1 Run

This is a 200-sample run of the trim and sense benches at tt, ss_cold and ff_cold, made with `make mc MC_SAMPLES=200 MC_JOBS=6` on 2026-12-25 09:52 UTC. The scratch configuration build/mc/mc.toml includes signoff/lna.toml. It was run as `signoff sim build/mc/mc.toml trim sense --corner tt,ss_cold,ff_cold --samples 200 -j 6 --out build/mc/run`, which exited with status 0 after 4685 s (its output is in build/mc/run.log). signoff exits 1 when a row misses, and the verdict of every row is the one in the table below, as signoff wrote it. Besides the rows of signoff/lna.toml, the configuration holds stretch rows without a limit for the trim code and the two drain voltages, so that their values per sample reach spec/values.csv. Sample k is drawn with ngspice seed k (`.option seed=k` in its deck), the default draw of `signoff sim`, so every run repeats exactly. The run simulated the extracted layout of lna_bias, lna_core and rf_pad and the schematics of coil_gate, coils and lna_ctrl (its netlists are in ./build/mc/run/netlists), so signoff names its results as taken on the schematic.

The previous record of this page, a 200-sample run of 24 December 2026, ran each corner and bench as its own command and gave the verdicts corner by corner. This run covers the three corners in one command, so the table below gives one verdict per row over all of them, with the worst sample named in its Where column. The counts of samples outside a limit and the table of limits are no longer given, because signoff holds the rows to their limits itself. That record found worst trim errors of 1.989, 1.715 and 2.298 % at tt, ss_cold and ff_cold, and worst sense errors of 10.12, 11.02 and 10.3 %, each at sample 134. It was made before rf_pad and the VDD_CORE decoupling of lna_core were added and before the trim search was changed, so its figures need not match those below. The sense row is also held at ss_hot in sign-off, which this record does not run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst core current error after trim, 27 C, every supply | at most 5 | 2.3031 | % | ff_cold sample 181 | 0.1739 | 2.3031 | met on the schematic |
| core current error before trim, mid code, 27 C and 1.8 V (reported) | no limit | -0.4426 | % | tt sample 1 | -16.761 | 25.47 | measured on the schematic (stretch) |
| core current change from 27 C to -40 C and 85 C at the trimmed code (reported) | no limit | 2.6971 | % | tt sample 1 | 1.7811 | 4.1857 | measured on the schematic (stretch) |
| test-pin current against one tenth of the core current, ATEST at 0.9 V | at most 10 | 9.3762 | % | ss_cold sample 78 | 0.0018861 | 9.3762 | met on the schematic |
| trim code chosen at 27 C and 1.8 V (reported) | no limit | 8 |  | tt sample 1 | 1 | 14 | measured on the schematic (stretch) |
| lowest M1 drain voltage over 1.62, 1.8 and 1.98 V at 27 C (reported) | no limit | 0.3304 | V | tt sample 1 | 0.3034 | 0.3758 | measured on the schematic (stretch) |
| lowest MB drain voltage over 1.62, 1.8 and 1.98 V at 27 C (reported) | no limit | 0.3376 | V | tt sample 1 | 0.3111 | 0.3877 | measured on the schematic (stretch) |

## 2 Trim

The following table gives the trim figures at each corner from values.csv. Sigma is the sample standard deviation. The worst value is the largest magnitude of an error, a drift or the drain difference, the lowest drain voltage, and the code farthest from the mid code 8. vd_m1_v and vd_mb_v are each the lowest over 1.62, 1.8 and 1.98 V, so vd_m1_minus_vd_mb is the difference of those two lows, taken sample by sample.

| Corner  | Figure              | Unit | Samples | Mean   | Sigma   | Least  | Greatest | Worst  | At sample |
| ------- | ------------------- | ---- | ------- | ------ | ------- | ------ | -------- | ------ | --------- |
| tt      | error_pct           | %    | 200     | 0.9847 | 0.502   | 0.1812 | 1.917    | 1.917  | 37        |
| tt      | untrimmed_error_pct | %    | 200     | 3.053  | 3.3     | -5.543 | 10.66    | 10.66  | 123       |
| tt      | drift_pct           | %    | 200     | 2.893  | 0.215   | 2.379  | 3.408    | 3.408  | 123       |
| tt      | code                |      | 200     | 7.105  | 0.994   | 5      | 10       | 5      | 14        |
| tt      | vd_m1_v             | V    | 200     | 0.3338 | 0.0063  | 0.3172 | 0.3514   | 0.3172 | 26        |
| tt      | vd_mb_v             | V    | 200     | 0.3445 | 0.00657 | 0.3274 | 0.3633   | 0.3274 | 26        |
| tt      | vd_m1_minus_vd_mb   | mV   | 200     | -10.74 | 2.63    | -18    | -3.9     | -18    | 123       |
| ss_cold | error_pct           | %    | 200     | 0.8394 | 0.427   | 0.1739 | 1.665    | 1.665  | 28        |
| ss_cold | untrimmed_error_pct | %    | 200     | -8.504 | 3.21    | -16.76 | -0.989   | -16.76 | 193       |
| ss_cold | drift_pct           | %    | 200     | 2.937  | 0.231   | 2.326  | 3.472    | 3.472  | 123       |
| ss_cold | code                |      | 200     | 10.88  | 1.19    | 8      | 14       | 14     | 16        |
| ss_cold | vd_m1_v             | V    | 200     | 0.3204 | 0.00652 | 0.3034 | 0.3374   | 0.3034 | 26        |
| ss_cold | vd_mb_v             | V    | 200     | 0.3291 | 0.00681 | 0.3111 | 0.3476   | 0.3111 | 16        |
| ss_cold | vd_m1_minus_vd_mb   | mV   | 200     | -8.689 | 2.71    | -16.1  | -1.7     | -16.1  | 123       |
| ff_cold | error_pct           | %    | 200     | 1.199  | 0.541   | 0.297  | 2.303    | 2.303  | 181       |
| ff_cold | untrimmed_error_pct | %    | 200     | 18.94  | 3.1     | 10.36  | 25.47    | 25.47  | 123       |
| ff_cold | drift_pct           | %    | 200     | 2.942  | 0.48    | 1.781  | 4.186    | 4.186  | 123       |
| ff_cold | code                |      | 200     | 3.035  | 0.792   | 1      | 5        | 1      | 123       |
| ff_cold | vd_m1_v             | V    | 200     | 0.3587 | 0.00613 | 0.3419 | 0.3758   | 0.3419 | 26        |
| ff_cold | vd_mb_v             | V    | 200     | 0.3697 | 0.00631 | 0.3524 | 0.3877   | 0.3524 | 26        |
| ff_cold | vd_m1_minus_vd_mb   | mV   | 200     | -10.97 | 2.34    | -16.9  | -4.8     | -16.9  | 123       |

## 3 Sense Copy

The following table gives the sense error at each corner from values.csv.

| Corner  | Figure    | Unit | Samples | Mean  | Sigma | Least    | Greatest | Worst | At sample |
| ------- | --------- | ---- | ------- | ----- | ----- | -------- | -------- | ----- | --------- |
| tt      | error_pct | %    | 200     | 2.372 | 1.84  | 0.03339  | 8.648    | 8.648 | 78        |
| ss_cold | error_pct | %    | 200     | 2.626 | 1.97  | 0.05045  | 9.376    | 9.376 | 78        |
| ff_cold | error_pct | %    | 200     | 2.372 | 1.86  | 0.001886 | 8.288    | 8.288 | 78        |

## 4 Flagged Samples

A sample is flagged when the trim takes code 0 or 15, the ends of its range, or when one of its figures is missing from values.csv, which happens when its run failed. The reason of a failure is given in the log of the run. The flagged samples are counted in the following table.

| Corner  | Bench | Samples | Code 0 | Code 15 | Missing |
| ------- | ----- | ------- | ------ | ------- | ------- |
| tt      | trim  | 200     | 0      | 0       | 0       |
| tt      | sense | 200     | 0      | 0       | 0       |
| ss_cold | trim  | 200     | 0      | 0       | 0       |
| ss_cold | sense | 200     | 0      | 0       | 0       |
| ff_cold | trim  | 200     | 0      | 0       | 0       |
| ff_cold | sense | 200     | 0      | 0       | 0       |

No sample was flagged.
