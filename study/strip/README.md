# End-fed source and drain strips

The compact body contacts each source and drain strip of its 6 µm by 0.13 µm devices over about 1 to 2 µm at one end only, and feeds each gate's poly from the other end. The study takes 1.5 µm, and 1.0 µm as the short case. It simulates one such device, a top-level sg13_lv_nmos with its drain on the output and its source on the shared node, as a chain of equal slices along its width, and compares it with the same device lumped, as a layout with contacts along the whole strip would give it. The cost of the end-fed strip is the change in the on-current, in the differential swing and in the delay of a differential pair.

## Model

The device is cut into N slices (24 by default, 0.25 µm each). Each slice is the full 6 µm device at m = 1/N, so every slice keeps the width-dependent model of a 6 µm device and the slices add up to it exactly. Slice 1 is at the contact end.

| Element | Value in the model | Where |
|---|---|---|
| Drain strip | Activ sheet × slice pitch / 0.38 µm, between slice centres | inner strip, on the output |
| Source strip | Activ sheet × slice pitch / 0.34 µm, between slice centres | outer strip, on the shared node |
| Contacts | the cuts that fit in 1.5 µm at the least pitch (4), their resistance shared by the first N/4 slices | drain and source, both at the same end |
| Gate poly | poly sheet × slice pitch / 0.13 µm, between slice centres, and half of that from the gate node to the last slice | gate fed beyond slice N |

The strip widths and the contact pitch (0.16 µm cuts, 0.18 µm apart) come from `tech/rules.toml`. The drain is taken as the inner strip because the top islands of the drawn body put the output strip between the two gates. Only one of the two devices on that shared strip conducts at a time, so it carries one device's current.

Each deck holds three versions of the device:

| Version | Contacts | Gate |
|---|---|---|
| lumped | 18 cuts along the whole 6 µm (0.94 Ω on each terminal at 17 Ω a cut) | ideal |
| end-fed | 4 cuts over the first 1.5 µm | poly ladder from the far end |
| gate-fed | 18 cuts along the whole 6 µm, one share on every slice | poly ladder from the far end |

The gate-fed version splits the cost between the poly, which every layout that feeds a 6 µm gate from one side pays, and the end-fed strips themselves.

Each version is placed in a differential pair with two 7.5 kΩ ideal loads, 10 fF on each output and a 40 µA ideal tail, with the inputs at VDD and VDD − 0.25 V (tessera-cml architecture, Operating point, Loads and bias, and Universal body). Each version is also placed alone, with its gate at VDD and its drain and source held by ideal copies of the lumped pair's on-device drain and shared node. Its current is the on-current at the body's operating point. The inputs swap at 1.0 ns and back at 2.5 ns with 20 ps ramps.

| Figure | How it is taken |
|---|---|
| On-current | operating point of the lone device |
| Swing | the smaller \|Y − Y_N\| of the two settled states, 50 ps before each step, which must have opposite signs |
| Delay | from the crossing of the two inputs to the crossing of Y and Y_N, the greater of the two edges, each of which must lie between the two steps |
| Far-end drop | the strip's potential at slice N less its terminal, for the lone end-fed device |

## Resistances

The study runs three resistance sets. Both salicided sheets follow the rsil temperature coefficients (3100 ppm/K and 0.3 ppm/K², referred to 27 °C), which gives 9.15 Ω/sq for 7.0 Ω/sq at 125 °C. The contact resistance is held constant over temperature because the kit gives no coefficient for it.

| Set | Activ (Ω/sq) | Poly (Ω/sq) | Contact (Ω a cut) |
|---|---|---|---|
| typical | 7.0 | 7.0 | 17 |
| high | 7.98 | 7.98 | 22 |
| itf | 1.0 | 7.0 | 17 |

The salicided n+ poly sheet is 7.0 Ω/sq (6.2 to 7.8) in the SG13G2 Process Specification Rev. 1.2, section 2.7 (Rsil, RSNRSIL), with the same temperature coefficients. The scripts read 7.0 and 7.98 from the res_typ and res_wcs corners of the kit's ngspice resistor library and the coefficients from its rsil model. The Metal1 contact to silicide on nSD-Activ is 17 Ω a cut (8 to 22) in section 2.14 of the same specification (Contact & Via Resistances, RCM1NSD). The scripts read 17 Ω from the kit's typical ITF stack (via ContIntActiv) and 22 Ω from the high-resistance style of the kit's Magic extraction rules (contact alldiffcont).

Note that the kit gives no measured sheet resistance for salicided n+ Activ. Section 2.13 of the specification lists only unsalicided nSD-Activ (67 Ω/sq), and the kit's typical ITF stack gives Activ 1 Ω/sq, which looks like a placeholder. The typical and high sets therefore take the salicided poly figure for the strips too, since the same salicide step forms both, and the itf set shows the ITF figure.

## Results

Run from the repository root with `PYTHONPATH=$PWD:$PWD/build/pylib`:

```
$PYTHON_EXE -m study.strip.run
```

It writes the decks and ngspice outputs into `build/strip/<corner>_<set>/` (two runs at a time, one thread each) and the tables below into `build/strip/results.md`. tt is mos_tt at 1.2 V and 25 °C, ss is mos_ss at 1.08 V and 125 °C. Changes are end-fed less lumped.

| Corner | Resistances | On-current, lumped (µA) | End-fed change (%) | Swing, lumped (mV) | End-fed change (mV) | Delay, lumped (ps) | End-fed change (ps) | End-fed change (%) | Of which gate poly (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | typical | 39.80 | -1.80 | 297.0 | -0.10 | 95.4 | +1.01 | +1.06 | +0.80 |
| tt | high | 39.80 | -2.09 | 297.0 | -0.12 | 95.4 | +1.15 | +1.21 | +0.91 |
| tt | itf | 39.80 | -0.49 | 297.0 | -0.03 | 95.4 | +0.86 | +0.90 | +0.80 |
| ss | typical | 39.52 | -2.07 | 292.8 | -0.26 | 95.2 | +1.30 | +1.36 | +1.04 |
| ss | high | 39.52 | -2.40 | 292.8 | -0.30 | 95.2 | +1.47 | +1.55 | +1.17 |
| ss | itf | 39.52 | -0.52 | 292.8 | -0.06 | 95.2 | +1.10 | +1.16 | +1.04 |

With the contacts over the first 1.0 µm only (`--contacted 1.0 --out build/strip/contacted1`, 3 cuts), the cost grows by about a third in current and by less than a tenth in delay:

| Corner | Resistances | On-current change (%) | Swing change (mV) | Delay change (ps) | Delay change (%) |
|---|---|---|---|---|---|
| tt | typical | -2.35 | -0.13 | +1.08 | +1.13 |
| tt | high | -2.72 | -0.16 | +1.23 | +1.29 |
| tt | itf | -0.66 | -0.04 | +0.88 | +0.92 |
| ss | typical | -2.70 | -0.34 | +1.38 | +1.45 |
| ss | high | -3.12 | -0.40 | +1.57 | +1.65 |
| ss | itf | -0.69 | -0.08 | +1.12 | +1.18 |

With 1.5 µm of contacts the end-fed strip costs at most 0.30 mV of swing and 1.55 % of delay (1.47 ps), both at ss 125 °C with the high set, so it stays within 2 mV and 2 % everywhere, and with 1.0 µm of contacts it costs at most 0.40 mV and 1.65 %. About four fifths of the delay cost in the typical and high sets is the gate poly, which the present body pays too, because it also feeds each gate from one side. The end-fed contacts and strips alone add 0.06 to 0.30 ps. The swing hardly moves because the ideal tail holds the current. The on-current loss of about 2 % only shifts the shared node by a millivolt, which lets the off device leak slightly more.

## Hand calculation

At tt with the typical set the sheet is 6.96 Ω/sq at 25 °C and the lone end-fed device carries 39.08 µA. The current enters the strip evenly along the 6 µm, so 29.31 µA enters the 4.5 µm beyond the contacts and reaches the far end's potential at half the strip's drop (the end-fed factor 1/2). The contact row is a line of strip and cuts, which from its inner edge looks like √(r/g) coth(1.5 µm · √(rg)), with r the strip's resistance and g the cuts' conductance per µm. The 9.77 µA that enters over the contacts sees the cuts alone (17 Ω / 4).

| Term | Source strip (0.34 µm) | Drain strip (0.38 µm) |
|---|---|---|
| Squares beyond the contacts | 13.24 | 11.84 |
| Strip resistance | 92.1 Ω | 82.4 Ω |
| Strip drop, 29.31 µA × R / 2 | 1.349 mV | 1.207 mV |
| Contact row | 11.53 Ω | 10.94 Ω |
| Row drop, 29.31 µA × row | 0.338 mV | 0.321 mV |
| Cuts, 9.77 µA × 4.25 Ω | 0.042 mV | 0.042 mV |
| Far-end drop by hand | 1.729 mV | 1.570 mV |
| Far-end drop simulated | 1.723 mV | 1.564 mV |

The mean potential along the strip gives the series resistance that a lumped device needs to lose the same current: 25.6 Ω on the source and 23.5 Ω on the drain at tt, against 0.94 Ω for full-length contacts. Beyond the contacts the mean rise above the row's edge is a third of the strip's drop for the full current. The lumped device with these resistors is in every deck, and it loses 1.81 % at tt against 1.80 % for the sliced device.

| Corner | Resistances | Source far-end drop, hand / simulated (mV) | Drain far-end drop, hand / simulated (mV) | On-current change, hand resistances / end-fed (%) |
|---|---|---|---|---|
| tt | typical | 1.729 / 1.723 | 1.570 / 1.564 | -1.81 / -1.80 |
| tt | high | 1.998 / 1.989 | 1.816 / 1.808 | -2.10 / -2.09 |
| tt | itf | 0.404 / 0.405 | 0.380 / 0.380 | -0.49 / -0.49 |
| ss | typical | 2.180 / 2.171 | 1.975 / 1.966 | -2.08 / -2.07 |
| ss | high | 2.512 / 2.498 | 2.278 / 2.264 | -2.41 / -2.40 |
| ss | itf | 0.474 / 0.475 | 0.442 / 0.443 | -0.52 / -0.52 |

A run fails if either far-end drop or the current change differs from its hand figure by more than a factor of 1.25. The gate poly is 321 Ω along the 6 µm at 25 °C. A line fed from one end delays its gate charge by R·C/3 on average, which with about 10 fF of gate capacitance gives 1.1 ps against the 0.8 ps simulated. That is an order check only and no run tests it.

## Checks

The slicing was checked against a second simulation at tt with the typical set:

| Slices | Largest step | On-current change | Delay change |
|---|---|---|---|
| 12 | 1 ps | −1.84 % | +1.02 ps |
| 24 | 1 ps | −1.80 % | +1.01 ps |
| 48 | 0.5 ps | −1.79 % | +1.01 ps |

These came from `$PYTHON_EXE -m study.strip.run --out build/strip/check12 --slices 12 --corners tt --sets typical` and the same with `--slices 48 --time-step 0.5e-12`.

`tests/test_study_strip.py` runs in a few seconds. It checks the ladder and the netlist against hand values, that 8 slices at zero resistance give the lumped current within 0.5 %, that the kit's figures are read and that a missing or garbled kit file, ngspice output or vector fails, the picks of the least swing and the greatest delay in both orders, the limits of the verdict and of both hand checks just past each side, and the hand numbers above.

The model leaves out the Metal1 over the contact row, the gate's pad and poly contact (15 Ω a cut), wiring capacitance, mismatch and the temperature coefficient of the contacts. It was run at tt and ss 125 °C only, not at ss −40 °C or with res_bcs. The resistors of the ladder are written at 1 mΩ at least, because ngspice turns a zero resistor into 1e-12 Ω and the operating point then fails.
