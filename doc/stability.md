# Stability to 60 GHz with Estimated Gate Resistance

The kit's MOS model has no gate resistance, so M1 keeps power gain up to fmax, well above the 30 GHz where the mu row of the sp bench ends. The Edwards-Sinsky stability factor is therefore swept from 0.1 to 60 GHz on the schematic of lna_core with the drawn gate resistance of every M1 and M2 unit estimated from the layout and placed in series with its gate. This is a sweep outside CI, and its figures are of the schematic with estimated gate resistance, not of the extracted layout.

## 1 Verdict

Met. With the estimated gate resistance mu_min is at least 1 at every corner. The limit is mu_min of at least 1 from 0.1 to 60 GHz at tt, ss_hot, ss_cold and ff_cold.

## 2 Gate Resistance Estimate

The poly sheet resistance is 48.2 ohm/sq, a poly contact (licon) is 152 ohm and an mcon is 9.3 ohm, from the nominal extraction style of Magic's technology file for sky130A. Every finger is contacted once at each end by the poly bars of the layout, and an end counts as fed where a via1 joins its bar to a gate line. A finger of sheet resistance Rsh, width W and length L has an effective distributed resistance of Rsh W / (12 L) when fed from both ends and Rsh W / (3 L) from one end. The contact term is one licon and one mcon per finger and fed end, all in parallel. The estimate of one unit is given in the following table.

| Device | Units | Fingers | Finger W / L (um) | Ends fed | Poly (ohm) | Contacts (ohm) | Unit (ohm) | Array (ohm) |
| ------ | ----- | ------- | ----------------- | -------- | ---------- | -------------- | ---------- | ----------- |
| M1     | 20    | 3       | 5.00 / 0.15       | both     | 44.6       | 26.9           | 71.5       | 3.6         |
| M2     | 20    | 2       | 5.00 / 0.18       | one      | 223.1      | 80.7           | 303.8      | 15.2        |

The poly bars are strapped by locali and metal1 at every finger, so their resistance is left out. The via1 cuts from the bars to the gate lines and the gate lines shared by the units are also left out, so the estimate is low by a few ohm at the array.

## 3 Results

Each unit resistance above was placed as a plain resistor between the gate net and the gate of every M1 and M2 unit in a scratch copy of the project. The copy without the resistors was run the same way for comparison. The worst mu from 0.1 to 60 GHz (600 points) and the frequency of that minimum are given in the following table, with the worst mu beyond the 30 GHz where the mu row ends.

| Corner  | Gate resistance | mu_min | at (GHz) | mu_min above 30 GHz | at (GHz) |
| ------- | --------------- | ------ | -------- | ------------------- | -------- |
| tt      | estimated       | 1.002  | 0.1      | 1.432               | 60.0     |
| tt      | none            | 1.002  | 0.1      | 1.410               | 60.0     |
| ss_hot  | estimated       | 1.002  | 0.1      | 1.432               | 60.0     |
| ss_hot  | none            | 1.002  | 0.1      | 1.409               | 60.0     |
| ss_cold | estimated       | 1.002  | 0.1      | 1.438               | 60.0     |
| ss_cold | none            | 1.002  | 0.1      | 1.415               | 60.0     |
| ff_cold | estimated       | 1.001  | 0.1      | 1.438               | 60.0     |
| ff_cold | none            | 1.001  | 0.1      | 1.416               | 60.0     |

The sweep ran on 2026-12-25 with `make stability-span` (sweeps/stability_span.tcl) in 0.2 min. The project was copied once to build/stability_span/base, and each case ran in its own copy of that as `signoff sim build/span/span.toml sp_span --corner tt,ss_hot,ss_cold,ff_cold --schematic -j 2`. The scratch configuration includes signoff/lna.toml and adds the bench sp_span, whose deck is benches/sp.sp with the mu span widened to 0.1 to 60 GHz. Each run is given in the following table with its signoff exit status and the netlists that signoff reported.

| Case    | signoff exit | Wall time | Netlists                                                                |
| ------- | ------------ | --------- | ----------------------------------------------------------------------- |
| with Rg | 0            | 6 s       | Schematic of coil_gate, lna_core, rf_pad, lna_bias, lna_ctrl and 1 more |
| no Rg   | 0            | 5 s       | Schematic of coil_gate, lna_core, rf_pad, lna_bias, lna_ctrl and 1 more |
