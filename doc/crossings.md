# Crossing Corners of the LNA Macro

The locked corners hold slow transistors at low supply with high passives, and fast transistors at high supply and low temperature with low passives. The first two crossings below turn the supply, the temperature and the passives against the process, and every bench of each block runs there once, outside CI. The third, fast transistors at high supply and high temperature, runs the power bench alone for the power-down leakage rows (pd_current, atest_normal and atest_pd). The crossings are given in the following table. VDD_CORE follows VDD at each of them.

| Corner     | Process | VDD    | VDD_CORE | Temperature | Passives           | Benches                                           |
| ---------- | ------- | ------ | -------- | ----------- | ------------------ | ------------------------------------------------- |
| ss_cold_hv | ss      | 1.98 V | 1.98 V   | -40 C       | low res, low cap   | sp, noise, p1db, loop, trim, sense, power, system |
| ff_hot_lv  | ff      | 1.62 V | 1.62 V   | 85 C        | high res, high cap | sp, noise, p1db, loop, trim, sense, power, system |
| ff_hot_hv  | ff      | 1.98 V | 1.98 V   | 85 C        | typical            | power                                             |

## 1 Run

The corners are placed in a scratch configuration, build/crossings/lna_crossings.toml, which includes signoff/lna.toml and is accepted by `signoff validate` ("The keys, types and limits are valid. No check was run."). The run was made with `make crossings CROSSINGS_JOBS=2` on Thu Dec 24 07:17:56 UTC 2026, and each bench ran as `signoff sim build/crossings/lna_crossings.toml BENCH --corner CORNER -j 2 --out build/crossings/CORNER/BENCH`. trim and sense ran with the sample count of their rows (20 fixed-seed mismatch samples, seeds 1 to 20) and every other bench once, with no mismatch. The trim command sets its own supplies and temperatures, so at a crossing only its process and passives differ from a locked corner. Each run is given in the following table with the netlists that signoff reported.

| Corner     | Bench  | Block                  | signoff exit | Wall time | Netlists                                |
| ---------- | ------ | ---------------------- | ------------ | --------- | --------------------------------------- |
| ss_cold_hv | sp     | core                   | 0            | 9 s       | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold_hv | noise  | core                   | 0            | 9 s       | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold_hv | p1db   | core                   | 0            | 28 s      | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold_hv | loop   | bias and sense copy    | 0            | 9 s       | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold_hv | trim   | bias and sense copy    | 0            | 56 s      | Schematic of coils, lna_ctrl            |
| ss_cold_hv | sense  | bias and sense copy    | 1            | 50 s      | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold_hv | power  | control and power-down | 0            | 13 s      | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold_hv | system | whole macro            | 0            | 33 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | sp     | core                   | 0            | 8 s       | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | noise  | core                   | 0            | 8 s       | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | p1db   | core                   | 0            | 23 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | loop   | bias and sense copy    | 0            | 6 s       | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | trim   | bias and sense copy    | 0            | 53 s      | Schematic of coils, lna_ctrl            |
| ff_hot_lv  | sense  | bias and sense copy    | 0            | 49 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | power  | control and power-down | 0            | 10 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | system | whole macro            | 0            | 28 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_hv  | power  | control and power-down | 0            | 9 s       | Schematic of coil_gate, lna_ctrl, coils |

## 2 Results

The following table gives the figure of every row at each crossing where its bench ran, with the limit from the configuration and the verdict that signoff printed. For a sampled row with a limit the value is the worst sample as signoff reported it. A row without a limit is only measured and is given by its range. The rows that the configuration holds at named corners (ip1db, power, trim, trim_untrimmed, trim_drift, sense, function_tt and nf_stretch) are judged at the crossings too, because `--corner` replaces the corners of every row.

| Row            | Figure              | Limit                    | Corner     | Value        | Where     | Range                          | Verdict                   |
| -------------- | ------------------- | ------------------------ | ---------- | ------------ | --------- | ------------------------------ | ------------------------- |
| s21            | s21_db              | at least 8 dB            | ss_cold_hv | 13.06 dB     |           |                                | met on the schematic      |
| s21            | s21_db              | at least 8 dB            | ff_hot_lv  | 10.8 dB      |           |                                | met on the schematic      |
| nf             | nf_db               | at most 4.0 dB           | ss_cold_hv | 1.035 dB     |           |                                | met on the schematic      |
| nf             | nf_db               | at most 4.0 dB           | ff_hot_lv  | 1.957 dB     |           |                                | met on the schematic      |
| s11            | s11_max_db          | at most -8 dB            | ss_cold_hv | -12.17 dB    |           |                                | met on the schematic      |
| s11            | s11_max_db          | at most -8 dB            | ff_hot_lv  | -10.38 dB    |           |                                | met on the schematic      |
| ip1db          | ip1db_dbm           | at least -22 dBm         | ss_cold_hv | -11.48 dBm   |           |                                | met on the schematic      |
| ip1db          | ip1db_dbm           | at least -22 dBm         | ff_hot_lv  | -11.56 dBm   |           |                                | met on the schematic      |
| power          | supply_mw           | at most 18 mW            | ss_cold_hv | 10.46 mW     |           |                                | met on the schematic      |
| power          | supply_mw           | at most 18 mW            | ff_hot_lv  | 7.993 mW     |           |                                | met on the schematic      |
| power          | supply_mw           | at most 18 mW            | ff_hot_hv  | 9.643 mW     |           |                                | met on the schematic      |
| trim           | error_pct           | at most 5 %              | ss_cold_hv | 2.127 %      | sample 15 | 20 samples, 0.2818 to 2.127 %  | met on the schematic      |
| trim           | error_pct           | at most 5 %              | ff_hot_lv  | 1.764 %      | sample 13 | 20 samples, 0.3685 to 1.764 %  | met on the schematic      |
| trim_untrimmed | untrimmed_error_pct | none, reported           | ss_cold_hv |              |           | 20 samples, 15.23 to 24.9 %    | measured on the schematic |
| trim_untrimmed | untrimmed_error_pct | none, reported           | ff_hot_lv  |              |           | 20 samples, -13.94 to -7.597 % | measured on the schematic |
| trim_drift     | drift_pct           | none, reported           | ss_cold_hv |              |           | 20 samples, 2.524 to 3.163 %   | measured on the schematic |
| trim_drift     | drift_pct           | none, reported           | ff_hot_lv  |              |           | 20 samples, 2.859 to 3.64 %    | measured on the schematic |
| sense          | error_pct           | at most 10 %             | ss_cold_hv | 10.67 %      | sample 10 | 20 samples, 0.03363 to 10.67 % | missed on the schematic   |
| sense          | error_pct           | at most 10 %             | ff_hot_lv  | 7.221 %      | sample 15 | 20 samples, 0.1897 to 7.221 %  | met on the schematic      |
| function_tt    | gain_db             | at least 8 dB            | ss_cold_hv | 13.05 dB     |           |                                | met on the schematic      |
| function_tt    | gain_db             | at least 8 dB            | ff_hot_lv  | 10.78 dB     |           |                                | met on the schematic      |
| function       | gain_db             | at least 8 dB            | ss_cold_hv | 13.05 dB     |           |                                | met on the schematic      |
| function       | gain_db             | at least 8 dB            | ff_hot_lv  | 10.78 dB     |           |                                | met on the schematic      |
| bias_loop      | phase_margin_deg    | at least 60 deg          | ss_cold_hv | 72.48 deg    |           |                                | met on the schematic      |
| bias_loop      | phase_margin_deg    | at least 60 deg          | ff_hot_lv  | 76.12 deg    |           |                                | met on the schematic      |
| nf_stretch     | nf_db               | at most 3.0 dB (stretch) | ss_cold_hv | 1.035 dB     |           |                                | met on the schematic      |
| nf_stretch     | nf_db               | at most 3.0 dB (stretch) | ff_hot_lv  | 1.957 dB     |           |                                | met on the schematic      |
| mu             | mu_min              | at least 1               | ss_cold_hv | 1.044        |           |                                | met on the schematic      |
| mu             | mu_min              | at least 1               | ff_hot_lv  | 1.071        |           |                                | met on the schematic      |
| pd_current     | pd_current_ua       | at most 1 uA             | ss_cold_hv | 0.001424 uA  |           |                                | met on the schematic      |
| pd_current     | pd_current_ua       | at most 1 uA             | ff_hot_lv  | 0.5465 uA    |           |                                | met on the schematic      |
| pd_current     | pd_current_ua       | at most 1 uA             | ff_hot_hv  | 0.5512 uA    |           |                                | met on the schematic      |
| atest_normal   | atest_off_ua        | at most 1 uA             | ss_cold_hv | 5.407e-06 uA |           |                                | met on the schematic      |
| atest_normal   | atest_off_ua        | at most 1 uA             | ff_hot_lv  | 0.0001977 uA |           |                                | met on the schematic      |
| atest_normal   | atest_off_ua        | at most 1 uA             | ff_hot_hv  | 0.0001983 uA |           |                                | met on the schematic      |
| atest_pd       | atest_pd_ua         | at most 1 uA             | ss_cold_hv | 8.392e-06 uA |           |                                | met on the schematic      |
| atest_pd       | atest_pd_ua         | at most 1 uA             | ff_hot_lv  | 0.0008876 uA |           |                                | met on the schematic      |
| atest_pd       | atest_pd_ua         | at most 1 uA             | ff_hot_hv  | 0.0008947 uA |           |                                | met on the schematic      |

The trim took codes 2 to 4 at ss_cold_hv and codes 11 to 13 at ff_hot_lv over its samples, as signoff summarised them.

The rows model_s21, iip3, logic_bench, logic_reset, flow_setup, flow_hold and flow_route have no bench among those above and were not run.

## 3 Misses and Failures

The following rows missed or were not measured at a crossing.

| Row   | Figure    | Corner     | Value   | Limit        | signoff detail                                                                               |
| ----- | --------- | ---------- | ------- | ------------ | -------------------------------------------------------------------------------------------- |
| sense | error_pct | ss_cold_hv | 10.67 % | at most 10 % | 10.6707 % (at most 10) at ss_cold_hv sample 10; 20 values from 0.033625 to 10.671, 1 outside |

No bench failed.
