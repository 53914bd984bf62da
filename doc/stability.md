# Stability to 60 GHz with Estimated Gate Resistance

The kit's MOS model has no gate resistance, so M1 keeps power gain up to fmax, well above the 30 GHz where the mu row of the sp bench ends. The Edwards-Sinsky stability factor is therefore swept from 0.1 to 60 GHz on the schematic of lna_core, with the drawn gate resistance of every M1 and M2 unit estimated from the layout and placed in series with its gate. This record runs outside CI, and its figures are of the schematic with estimated gate resistance, not of the extracted layout.

## 1 Gate Resistance Estimate

The poly sheet resistance is 48.2 ohm/sq, a poly contact (licon) is 152 ohm and an mcon is 9.3 ohm, from the nominal extraction style of Magic's technology file for sky130A. Every finger is contacted once at each end by the poly bars of the layout, and an end counts as fed where a via1 joins its bar to a gate line. A finger of sheet resistance Rsh, width W and length L has an effective distributed resistance of Rsh W / (12 L) when fed from both ends and Rsh W / (3 L) from one end. The contact term is one licon and one mcon per finger and fed end, all in parallel. The estimate of one unit is given in the following table.

| Device | Units | Fingers | Finger W / L (um) | Ends fed | Poly (ohm) | Contacts (ohm) | Unit (ohm) | Array (ohm) |
| ------ | ----- | ------- | ----------------- | -------- | ---------- | -------------- | ---------- | ----------- |
| M1     | 20    | 3       | 5.00 / 0.15       | both     | 44.6       | 26.9           | 71.5       | 3.6         |
| M2     | 20    | 2       | 5.00 / 0.18       | one      | 223.1      | 80.7           | 303.8      | 15.2        |

The poly bars are strapped by locali and metal1 at every finger, so their resistance is left out. The via1 cuts from the bars to the gate lines and the gate lines shared by the units are also left out, so the estimate is low by a few ohm at the array.

## 2 Run and Verdict

Each unit resistance R above is placed as a resistor of {rg_scale*R} between the gate net and the gate of every M1 and M2 unit in one scratch copy of the project (build/stability_span/project), and rg_scale is swept. At rg_scale = 1 the estimate is in place. The comparison case is rg_scale = 1e-3, which leaves 0.072 ohm on every M1 unit and 0.304 ohm on every M2 unit. It is not 0 because ngspice raises a zero resistor to 1e-12 ohm with a warning. In a trial run of this bench at ff_cold, rg_scale = 0 gave no operating point (gmin and source stepping failed) and was stopped after 10 minutes, while rg_scale = 1e-6 needed gmin stepping and gave mu within 5e-5 of the run at 1e-3.

The bench sp_span is benches/sp.sp with the mu span widened to 0.1 to 60 GHz (600 points) and rg_scale = 1 as its default. The scratch configuration build/stability_span/stability_span.toml includes signoff/lna.toml. It was run as `signoff sim build/stability_span/stability_span.toml sp_span --corner tt,ss_hot,ss_cold,ff_cold --schematic --at rg_scale=1,1e-3 -j 2 --out build/stability_span/run`, which exited with status 0 after 13 s (its output is in build/stability_span/run.log). signoff exits 1 when a row misses, and the verdict of every row is the one in the table below, as signoff wrote it. The command was run from the copy on 2026-12-25 by `make stability-span` (sweeps/stability_span.tcl). The row mu_span holds mu_min of at least 1 in both cases, and the other rows carry figures without a limit.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Edwards-Sinsky stability factor, worst from 0.1 to 60 GHz | at least 1 | 1.0012 |  | ff_cold rg_scale=1.0 | 1.0012 | 1.002 | met on the schematic |
| frequency of the worst stability factor | no limit | 0.1 | GHz | tt rg_scale=1.0 | 0.1 | 0.1 | measured on the schematic (stretch) |
| worst stability factor above 30 GHz | no limit | 1.4322 |  | tt rg_scale=1.0 | 1.4086 | 1.4377 | measured on the schematic (stretch) |
| frequency of the worst stability factor above 30 GHz | no limit | 60 | GHz | tt rg_scale=1.0 | 60 | 60 | measured on the schematic (stretch) |

## 3 Results

The worst mu from 0.1 to 60 GHz and the frequency of that minimum are given in the following table, with the worst mu above the 30 GHz where the mu row ends, as signoff wrote them into spec/values.csv. The last two columns are the figures of the previous record (2026-12-25, three decimals), whose comparison case had no gate resistors.

| Corner  | Gate resistance     | mu_min | at (GHz) | mu_min above 30 GHz | at (GHz) | Previous mu_min | Previous above 30 GHz |
| ------- | ------------------- | ------ | -------- | ------------------- | -------- | --------------- | --------------------- |
| tt      | estimated           | 1.0016 | 0.1      | 1.4322              | 60.0     | 1.002           | 1.432                 |
| tt      | estimate times 1e-3 | 1.0016 | 0.1      | 1.4102              | 60.0     | 1.002           | 1.410                 |
| ss_hot  | estimated           | 1.0020 | 0.1      | 1.4318              | 60.0     | 1.002           | 1.432                 |
| ss_hot  | estimate times 1e-3 | 1.0020 | 0.1      | 1.4086              | 60.0     | 1.002           | 1.409                 |
| ss_cold | estimated           | 1.0020 | 0.1      | 1.4377              | 60.0     | 1.002           | 1.438                 |
| ss_cold | estimate times 1e-3 | 1.0020 | 0.1      | 1.4154              | 60.0     | 1.002           | 1.415                 |
| ff_cold | estimated           | 1.0012 | 0.1      | 1.4377              | 60.0     | 1.001           | 1.438                 |
| ff_cold | estimate times 1e-3 | 1.0012 | 0.1      | 1.4164              | 60.0     | 1.001           | 1.416                 |

With the estimated gate resistance the worst mu_min over the four corners is 1.0012, at ff_cold.

Only the schematic of lna_core was run, at the four locked corners and without mismatch. The crossing corners, the extracted layout and the resistance of the via1 cuts and gate lines were not run.

## 4 Changes from the Previous Record

The previous record ran the two cases as two signoff runs on two copies and judged mu_min against 1 itself. Both cases are now one signoff run with rg_scale swept, and the verdict is signoff's. The comparison case held no gate resistors before and now holds 0.072 ohm on every M1 unit and 0.304 ohm on every M2 unit. Figures are given to four decimals in place of three. The largest change against the previous figures is 0.0004 in mu_min and 0.0004 above 30 GHz.
