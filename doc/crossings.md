# Crossing Corners of the LNA Macro

The locked corners hold slow transistors at low supply with high passives, and fast transistors at high supply and low temperature with low passives. The first two crossings below turn the supply, the temperature and the passives against the process, and every bench of each block runs there once, outside CI. The third, fast transistors at high supply and high temperature, runs the power bench alone for the power-down leakage rows (pd_current, atest_normal and atest_pd). The crossings are given in the following table. VDD_CORE follows VDD at each of them.

| Corner     | Process | VDD    | VDD_CORE | Temperature | Passives           | Benches                                           |
| ---------- | ------- | ------ | -------- | ----------- | ------------------ | ------------------------------------------------- |
| ss_cold_hv | ss      | 1.98 V | 1.98 V   | -40 C       | low res, low cap   | sp, noise, p1db, loop, trim, sense, power, system |
| ff_hot_lv  | ff      | 1.62 V | 1.62 V   | 85 C        | high res, high cap | sp, noise, p1db, loop, trim, sense, power, system |
| ff_hot_hv  | ff      | 1.98 V | 1.98 V   | 85 C        | typical            | power                                             |

## 1 Run

The corners are placed in a scratch configuration, build/crossings/lna_crossings.toml, which includes signoff/lna.toml and is accepted by `signoff validate` ("The keys, types and limits are valid. No check was run."). The run was made with `make crossings CROSSINGS_JOBS=8` on Fri Dec 25 05:41:56 UTC 2026, and each bench ran as `signoff sim build/crossings/lna_crossings.toml BENCH --corner CORNER -j 8 --out build/crossings/CORNER/BENCH`. trim and sense ran with the sample count of their rows (20 fixed-seed mismatch samples, seeds 1 to 20) and every other bench once, with no mismatch. The trim command sets its own supplies and temperatures, so at a crossing only its process and passives differ from a locked corner. Each run is given in the following table with the netlists that signoff reported.

| Corner     | Bench  | Block                  | signoff exit | Wall time | Netlists                                |
| ---------- | ------ | ---------------------- | ------------ | --------- | --------------------------------------- |
| ss_cold_hv | sp     | core                   | 0            | 37 s      | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold_hv | noise  | core                   | 0            | 24 s      | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold_hv | p1db   | core                   | 0            | 91 s      | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold_hv | loop   | bias and sense copy    | 0            | 30 s      | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold_hv | trim   | bias and sense copy    | 0            | 73 s      | Schematic of coils, lna_ctrl            |
| ss_cold_hv | sense  | bias and sense copy    | 0            | 64 s      | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold_hv | power  | control and power-down | 0            | 40 s      | Schematic of coil_gate, lna_ctrl, coils |
| ss_cold_hv | system | whole macro            | 0            | 69 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | sp     | core                   | 0            | 26 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | noise  | core                   | 0            | 25 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | p1db   | core                   | 0            | 86 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | loop   | bias and sense copy    | 0            | 28 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | trim   | bias and sense copy    | 0            | 70 s      | Schematic of coils, lna_ctrl            |
| ff_hot_lv  | sense  | bias and sense copy    | 0            | 62 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | power  | control and power-down | 0            | 36 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_lv  | system | whole macro            | 0            | 65 s      | Schematic of coil_gate, lna_ctrl, coils |
| ff_hot_hv  | power  | control and power-down | 0            | 38 s      | Schematic of coil_gate, lna_ctrl, coils |

## 2 Results

The following table gives the figure of every row at each crossing where its bench ran, with the limit from the configuration and the verdict that signoff printed. For a sampled row with a limit the value is the worst sample as signoff reported it. A row without a limit is only measured and is given by its range. The rows that the configuration holds at named corners (ip1db, power, trim, trim_untrimmed, trim_drift, sense, function_tt and nf_stretch) are judged at the crossings too, because `--corner` replaces the corners of every row.

| Row            | Figure              | Limit                    | Corner     | Value        | Where    | Range                          | Verdict                   |
| -------------- | ------------------- | ------------------------ | ---------- | ------------ | -------- | ------------------------------ | ------------------------- |
| s21            | s21_db              | at least 8 dB            | ss_cold_hv | 11.34 dB     |          |                                | met on the schematic      |
| s21            | s21_db              | at least 8 dB            | ff_hot_lv  | 9.291 dB     |          |                                | met on the schematic      |
| nf             | nf_db               | at most 4.0 dB           | ss_cold_hv | 1.096 dB     |          |                                | met on the schematic      |
| nf             | nf_db               | at most 4.0 dB           | ff_hot_lv  | 2.024 dB     |          |                                | met on the schematic      |
| s11            | s11_max_db          | at most -8 dB            | ss_cold_hv | -10.04 dB    |          |                                | met on the schematic      |
| s11            | s11_max_db          | at most -8 dB            | ff_hot_lv  | -8.689 dB    |          |                                | met on the schematic      |
| ip1db          | ip1db_dbm           | at least -22 dBm         | ss_cold_hv | -10.4 dBm    |          |                                | met on the schematic      |
| ip1db          | ip1db_dbm           | at least -22 dBm         | ff_hot_lv  | -10.95 dBm   |          |                                | met on the schematic      |
| power          | supply_mw           | at most 18 mW            | ss_cold_hv | 10.46 mW     |          |                                | met on the schematic      |
| power          | supply_mw           | at most 18 mW            | ff_hot_lv  | 7.993 mW     |          |                                | met on the schematic      |
| power          | supply_mw           | at most 18 mW            | ff_hot_hv  | 9.643 mW     |          |                                | met on the schematic      |
| trim           | error_pct           | at most 5 %              | ss_cold_hv | 2.073 %      | sample 1 | 20 samples, 0.202 to 2.073 %   | met on the schematic      |
| trim           | error_pct           | at most 5 %              | ff_hot_lv  | 1.663 %      | sample 9 | 20 samples, 0.4213 to 1.663 %  | met on the schematic      |
| trim_untrimmed | untrimmed_error_pct | none, reported           | ss_cold_hv |              |          | 20 samples, 12.74 to 28.91 %   | measured on the schematic |
| trim_untrimmed | untrimmed_error_pct | none, reported           | ff_hot_lv  |              |          | 20 samples, -16.03 to -5.265 % | measured on the schematic |
| trim_drift     | drift_pct           | none, reported           | ss_cold_hv |              |          | 20 samples, 2.44 to 3.34 %     | measured on the schematic |
| trim_drift     | drift_pct           | none, reported           | ff_hot_lv  |              |          | 20 samples, 2.772 to 4.063 %   | measured on the schematic |
| sense          | error_pct           | at most 10 %             | ss_cold_hv | 7.059 %      | sample 3 | 20 samples, 0.3478 to 7.059 %  | met on the schematic      |
| sense          | error_pct           | at most 10 %             | ff_hot_lv  | 8.051 %      | sample 3 | 20 samples, 0.4111 to 8.051 %  | met on the schematic      |
| function_tt    | gain_db             | at least 8 dB            | ss_cold_hv | 11.29 dB     |          |                                | met on the schematic      |
| function_tt    | gain_db             | at least 8 dB            | ff_hot_lv  | 9.233 dB     |          |                                | met on the schematic      |
| function       | gain_db             | at least 8 dB            | ss_cold_hv | 11.29 dB     |          |                                | met on the schematic      |
| function       | gain_db             | at least 8 dB            | ff_hot_lv  | 9.233 dB     |          |                                | met on the schematic      |
| bias_loop      | phase_margin_deg    | at least 60 deg          | ss_cold_hv | 72.48 deg    |          |                                | met on the schematic      |
| bias_loop      | phase_margin_deg    | at least 60 deg          | ff_hot_lv  | 76.12 deg    |          |                                | met on the schematic      |
| nf_stretch     | nf_db               | at most 3.0 dB (stretch) | ss_cold_hv | 1.096 dB     |          |                                | met on the schematic      |
| nf_stretch     | nf_db               | at most 3.0 dB (stretch) | ff_hot_lv  | 2.024 dB     |          |                                | met on the schematic      |
| mu             | mu_min              | at least 1               | ss_cold_hv | 1.001        |          |                                | met on the schematic      |
| mu             | mu_min              | at least 1               | ff_hot_lv  | 1.002        |          |                                | met on the schematic      |
| mu_ground      | mu_min              | at least 1               | ss_cold_hv | 1.001        |          |                                | met on the schematic      |
| mu_ground      | mu_min              | at least 1               | ff_hot_lv  | 1.002        |          |                                | met on the schematic      |
| pd_current     | pd_current_ua       | at most 1 uA             | ss_cold_hv | 0.00227 uA   |          |                                | met on the schematic      |
| pd_current     | pd_current_ua       | at most 1 uA             | ff_hot_lv  | 0.5766 uA    |          |                                | met on the schematic      |
| pd_current     | pd_current_ua       | at most 1 uA             | ff_hot_hv  | 0.5979 uA    |          |                                | met on the schematic      |
| atest_normal   | atest_off_ua        | at most 1 uA             | ss_cold_hv | 5.407e-06 uA |          |                                | met on the schematic      |
| atest_normal   | atest_off_ua        | at most 1 uA             | ff_hot_lv  | 0.0001977 uA |          |                                | met on the schematic      |
| atest_normal   | atest_off_ua        | at most 1 uA             | ff_hot_hv  | 0.0001983 uA |          |                                | met on the schematic      |
| atest_pd       | atest_pd_ua         | at most 1 uA             | ss_cold_hv | 8.341e-06 uA |          |                                | met on the schematic      |
| atest_pd       | atest_pd_ua         | at most 1 uA             | ff_hot_lv  | 0.0008865 uA |          |                                | met on the schematic      |
| atest_pd       | atest_pd_ua         | at most 1 uA             | ff_hot_hv  | 0.0008947 uA |          |                                | met on the schematic      |

The trim took codes 1 to 5 at ss_cold_hv and codes 10 to 14 at ff_hot_lv over its samples, as signoff summarised them.

The rows model_s21, iip3, logic_bench, logic_reset, flow_setup, flow_hold, flow_route, model_gain, hbm_oxide, hbm_junction, hbm_gate, hbm_junction_2kv, supply_clamp and supply_core have no bench among those above and were not run.

## 3 Misses and Failures

Every row was met at every crossing where its bench ran.

No bench failed.
