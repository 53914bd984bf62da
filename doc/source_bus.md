# Sense Error Against the Source Bus Resistance

The MB and M1S sources must see the M1 source potential, because a millivolt between them moves the sense ratio by more than a point. The table gives the signed test-pin error at ff_cold over 20 fixed-seed mismatch samples, on the schematic of lna_core with 0.3 ohm placed each way in a scratch copy. It was made by `make source-bus` (sweeps/source_bus.tcl, `signoff sim` with --schematic) on 2026-12-24.

| Case | Mean error (%) | Worst error (%) | Limit (%) |
|---|---|---|---|
| no bus resistance | +1.66 | +6.36 | 10 |
| M1 sources 0.3 ohm above the taps | +3.82 | +8.57 | 10 |
| taps 0.3 ohm of M1 current above the M1 sources | -0.48 | -5.97 | 10 |
