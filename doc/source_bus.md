# Sense Error Against the Source Bus Resistance

The MB and M1S sources must see the M1 source potential, because a millivolt between them moves the sense ratio by more than a point. The sense bench was therefore run at ff_cold over 20 fixed-seed mismatch samples on the schematic of lna_core, with 0.3 ohm of M1 source bus placed each way in a scratch copy and with none. This record runs outside CI.

## 1 Bus Cases

In the copy (build/source_bus/project) the M1 sources and the MB and M1S taps are moved off src onto nets of their own. A zero-volt source carries the M1 current, and two current-controlled voltage sources drop source_bus times that current between src and one of the two nets. A positive source_bus lifts the M1 sources above the taps, as a bus that the M1 current crosses before the taps. A negative one lifts the taps by the drop of the M1 current, which only a scratch copy can hold, and it gives the offset of the other sign. At 0 both sources are exactly 0 V and the circuit is that of the project. The sense bench takes source_bus = 0 as its default.

## 2 Run and Verdict

The scratch configuration build/source_bus/source_bus.toml includes signoff/lna.toml. It was run as `signoff sim build/source_bus/source_bus.toml sense --corner ff_cold --samples 20 --schematic --at source_bus=0,0.3,-0.3 -j 2 --out build/source_bus/run`, which exited with status 0 after 113 s (its output is in build/source_bus/run.log). signoff exits 1 when a row misses, and the verdict of every row is the one in the table below, as signoff wrote it. It was run from the copy on 2026-12-25 by `make source-bus` (sweeps/source_bus.tcl). The sense row holds 10% at most, and its figure error_pct is the magnitude of the error. The rows sense_atest and sense_core have no limit and carry the test-pin and core currents of the same runs, so that the sign can be read. signoff gives one verdict for each row over the three cases together.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| test-pin current against one tenth of the core current, ATEST at 0.9 V | at most 10 | 7.5427 | % | ff_cold source_bus=0.3 sample 19 | 0.10199 | 7.5427 | met on the schematic |
| test-pin current, ATEST at 0.9 V | no limit | 468.52 | uA | ff_cold source_bus=0.0 sample 1 | 433.28 | 501.44 | measured on the schematic (stretch) |
| VDD_CORE current in test mode | no limit | 4.632 | mA | ff_cold source_bus=0.0 sample 1 | 4.5419 | 4.7829 | measured on the schematic (stretch) |

## 3 Results

The following table gives, for each case, the mean and sigma of the signed error over the 20 samples, computed from the two currents as ATEST / (I(VDD_CORE) / 10) - 1, and the worst sample of the sense row's figure (the magnitude) with the sign of that sample. The last two columns are the signed mean and worst errors of the previous record (2026-12-24).

| Case                                            | Mean error (%) | Sigma (%) | Worst sample | Worst error (%) | Signed (%) | Previous mean (%) | Previous worst (%) |
| ----------------------------------------------- | -------------- | --------- | ------------ | --------------- | ---------- | ----------------- | ------------------ |
| no bus resistance                               | +0.45          | 2.93      | 19           | 5.35            | +5.35      | +1.66             | +6.36              |
| M1 sources 0.3 ohm above the taps               | +2.59          | 2.97      | 19           | 7.54            | +7.54      | +3.82             | +8.57              |
| taps 0.3 ohm of M1 current above the M1 sources | -1.67          | 2.89      | 9            | 6.63            | -6.63      | -0.48             | -5.97              |

Only the schematic of lna_core was run, at ff_cold alone. The extracted core, the other corners and a bus resistance other than 0.3 ohm were not run.

## 4 Changes from the Previous Record

The previous record ran each case in a copy of its own and read each sample's currents from its run log, and gave the signed worst error. The three cases are now one signoff run with source_bus swept, the worst error is the sense row's figure as signoff wrote it, and the sign is read from the two rows without a limit. The zero-volt source and the two controlled sources are in the netlist of every case now, no case matching the previous netlists device for device, so the samples of the same seeds need not draw the same mismatch as before. The previous record was also made on an earlier revision, before rf_pad was in place.
