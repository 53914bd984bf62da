# Crossing Corners of the LNA Macro

The locked corners hold slow transistors at low supply with high passives, and fast transistors at high supply and low temperature with low passives. The first two crossings below turn the supply, the temperature and the passives against the process. The third, fast transistors at high supply and high temperature with typical passives, is there for the power-down leakage rows (pd_current, atest_normal and atest_pd). Every bench of each block runs once at each crossing, outside CI. The crossings are given in the following table, and VDD_CORE follows VDD at each of them.

| Corner     | Process | VDD    | VDD_CORE | Temperature | Passives           |
| ---------- | ------- | ------ | -------- | ----------- | ------------------ |
| ss_cold_hv | ss      | 1.98 V | 1.98 V   | -40 C       | low res, low cap   |
| ff_hot_lv  | ff      | 1.62 V | 1.62 V   | 85 C        | high res, high cap |
| ff_hot_hv  | ff      | 1.98 V | 1.98 V   | 85 C        | typical            |

## 1 Run

The benches sp, noise, p1db, loop, trim, sense, power and system ran at ss_cold_hv, ff_hot_lv and ff_hot_hv in one command, made with `make crossings CROSSINGS_JOBS=4` on 2026-12-25 09:32 UTC. The scratch configuration build/crossings/crossings.toml includes signoff/lna.toml. It was run as `signoff sim build/crossings/crossings.toml sp noise p1db loop trim sense power system --corner ss_cold_hv,ff_hot_lv,ff_hot_hv -j 4 --out build/crossings/run`, which exited with status 0 after 969 s (its output is in build/crossings/run.log). signoff exits 1 when a row misses, and the verdict of every row is the one in the table below, as signoff wrote it. trim and sense ran with the fixed-seed mismatch samples of their rows and every other bench once, with no mismatch. A stretch row without a limit for the trim code is added, so that the codes reach spec/values.csv. The trim command sets its own supplies and temperatures, so at a crossing only its process and passives differ from a locked corner. The run simulated the extracted layout of lna_bias, lna_core and rf_pad and the schematics of coil_gate, coils and lna_ctrl (its netlists are in ./build/crossings/run/netlists), so signoff names its results as taken on the schematic.

The previous record of this page, made on 25 December 2026, ran each bench and corner as its own command and ran only the power bench at ff_hot_hv. Every bench now runs at ff_hot_hv too, so the RF, trim, sense, loop and system rows are judged there as well. The table below gives one verdict per row over the three crossings together, where the previous record gave one for each crossing. Rows that the configuration holds at named corners only (ip1db, power and nf_stretch at tt, the trim rows at tt, ss_cold and ff_cold) are judged at the crossings too, because `--corner` replaces the corners of every row. The model, logic, flow, hbm, hbm_goal and supply_ramp benches were not run, so the rows model_s21, iip3, model_gain, logic_bench, logic_reset, flow_setup, flow_hold, flow_route, hbm_oxide, hbm_junction, hbm_gate, hbm_junction_2kv, supply_clamp and supply_core are not on this page.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 8 | 9.2905 | dB | ff_hot_lv | 9.2905 | 11.341 | met on the schematic |
| noise figure at 2.44 GHz from .noise, source at 290 K | at most 4 | 2.0238 | dB | ff_hot_lv | 1.0962 | 2.0238 | met on the schematic |
| worst S11 from 2.40 to 2.48 GHz | at most -8 | -8.6889 | dB | ff_hot_lv | -10.039 | -8.6889 | met on the schematic |
| input 1 dB compression point at 2.44 GHz | at least -22 | -10.946 | dBm | ff_hot_lv | -10.946 | -9.7555 | met on the schematic |
| power from VDD and VDD_CORE together, normal mode | at most 18 | 10.461 | mW | ss_cold_hv | 7.9927 | 10.461 | met on the schematic |
| worst core current error after trim, 27 C, every supply | at most 5 | 2.1157 | % | ff_hot_hv sample 15 | 0.202 | 2.1157 | met on the schematic |
| core current error before trim, mid code, 27 C and 1.8 V (reported) | no limit | 17.145 | % | ss_cold_hv sample 1 | -16.033 | 28.905 | measured on the schematic (stretch) |
| core current change from 27 C to -40 C and 85 C at the trimmed code (reported) | no limit | 2.6737 | % | ss_cold_hv sample 1 | 2.3611 | 4.0634 | measured on the schematic (stretch) |
| test-pin current against one tenth of the core current, ATEST at 0.9 V | at most 10 | 8.0512 | % | ff_hot_lv sample 3 | 0.035163 | 8.0512 | met on the schematic |
| transducer gain of the whole IP in transient at 2.44 GHz, woken from power-down | at least 8 | 9.2326 | dB | ff_hot_lv | 9.2326 | 11.292 | met on the schematic |
| transducer gain of the whole IP in transient at 2.44 GHz, woken from power-down | at least 8 | 9.2326 | dB | ff_hot_lv | 9.2326 | 11.292 | met on the schematic |
| phase margin of the reference current loop | at least 60 | 72.479 | deg | ss_cold_hv | 72.479 | 76.608 | met on the schematic |
| noise figure at 2.44 GHz, typical | at most 3 | 2.0238 | dB | ff_hot_lv | 1.0962 | 2.0238 | met on the schematic (stretch) |
| Edwards-Sinsky stability factor, worst from 0.1 to 30 GHz | at least 1 | 1.0014 |  | ss_cold_hv | 1.0014 | 1.0022 | met on the schematic |
| Edwards-Sinsky stability factor, worst from 0.1 to 30 GHz, 0.6 nH on each ground pin | at least 1 | 1.0012 |  | ss_cold_hv l_ground=0.6n | 1.0012 | 1.0022 | met on the schematic |
| VDD and VDD_CORE current in power-down, entered from normal and test mode | at most 1 | 0.59785 | uA | ff_hot_hv | 0.0022705 | 0.59785 | met on the schematic |
| ATEST current at 0.9 V in normal mode, after test mode | at most 1 | 0.00019825 | uA | ff_hot_hv | 5.407e-06 | 0.00019825 | met on the schematic |
| ATEST current at 0.9 V in power-down | at most 1 | 0.00089473 | uA | ff_hot_hv | 8.3407e-06 | 0.00089473 | met on the schematic |
| trim code chosen at 27 C and 1.8 V (reported) | no limit | 4 |  | ss_cold_hv sample 1 | 1 | 14 | measured on the schematic (stretch) |

## 2 Values at Each Crossing

The following table gives the value of every row at each crossing from values.csv. A row with mismatch samples or with settings of its own (mu_ground) is given by the range of its values.

| Row            | Unit | ss_cold_hv                  | ff_hot_lv                    | ff_hot_hv                    |
| -------------- | ---- | --------------------------- | ---------------------------- | ---------------------------- |
| s21            | dB   | 11.34                       | 9.291                        | 9.648                        |
| nf             | dB   | 1.096                       | 2.024                        | 1.944                        |
| s11            | dB   | -10.04                      | -8.689                       | -8.91                        |
| ip1db          | dBm  | -10.4                       | -10.95                       | -9.756                       |
| power          | mW   | 10.46                       | 7.993                        | 9.643                        |
| trim           | %    | 0.202 to 2.073 (20 values)  | 0.4213 to 1.663 (20 values)  | 0.4515 to 2.116 (20 values)  |
| trim_untrimmed | %    | 12.74 to 28.91 (20 values)  | -16.03 to -5.265 (20 values) | -4.486 to 7.233 (20 values)  |
| trim_drift     | %    | 2.44 to 3.34 (20 values)    | 2.772 to 4.063 (20 values)   | 2.361 to 3.969 (20 values)   |
| sense          | %    | 0.3478 to 7.059 (20 values) | 0.4111 to 8.051 (20 values)  | 0.03516 to 7.143 (20 values) |
| function_tt    | dB   | 11.29                       | 9.233                        | 9.59                         |
| function       | dB   | 11.29                       | 9.233                        | 9.59                         |
| bias_loop      | deg  | 72.48                       | 76.12                        | 76.61                        |
| nf_stretch     | dB   | 1.096                       | 2.024                        | 1.944                        |
| mu             |      | 1.001                       | 1.002                        | 1.002                        |
| mu_ground      |      | 1.001                       | 1.002                        | 1.002                        |
| pd_current     | uA   | 0.00227                     | 0.5766                       | 0.5979                       |
| atest_normal   | uA   | 5.407e-06                   | 0.0001977                    | 0.0001983                    |
| atest_pd       | uA   | 8.341e-06                   | 0.0008865                    | 0.0008947                    |
| trim_code      |      | 1 to 5 (20 values)          | 10 to 14 (20 values)         | 6 to 9 (20 values)           |

The trim took codes 1 to 5 at ss_cold_hv, 10 to 14 at ff_hot_lv and 6 to 9 at ff_hot_hv over its samples.
