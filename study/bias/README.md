# tessera_bias_1 design study

tessera_bias_1 drives VBN, the tail gate net of up to 256 unit cells, so that a replica of the universal body's stack drops the regulated swing over its load. An amplifier compares the replica's low output with a swing reference, a voltage a fixed drop below VDD, and drives VBN until the two are equal. The drop is a current from two MOS current references through a rhigh resistor, and the currents themselves are set by rhigh resistors of the same width, so the resistor corner and the resistor temperature coefficient cancel in the drop. The tail current then follows the rppd load of the cells, as the operating point of the library expects. The amplifier is biased from a resistor, both references carry their own start-up, and the cell starts with every node at 0 V and no pin but VBN, VDD and VSS.

The schematic is `cdl/tessera_bias_1.cdl`. Every figure here is from ngspice 45 on that schematic and on the schematic of tessera_buf_1, with the kit's sg13_lv models, and the command that made it is given with each table. The study runs on the schematic; sign-off judges the drawn cell on its extracted netlist, where the layout's fingers and resistor segments move the figures (design review, rows B1 and B4).

## Circuit

| Block | Devices | What it does |
|---|---|---|
| Replica | XRL1 to XRL3, MRT, MRM, MRB, MRTAIL, XRRT | One load of three rppd segments, one on device per tree level with its gate at VDD, the tail on VBN and the tail resistor, all at the body's sizes. Its low output is `rep`. |
| Amplifier | MAR, MAP, MLR, MLP, MOR, MOP, MMR, MON, MAT, MAB, XRB1 to XRB4 | A symmetrical OTA. The NMOS pair compares `rep` with `ref`, PMOS diodes fold both sides up, and the output pair swings VBN from near VSS to near VDD. Its tail current comes from the resistor XRB into MAB. |
| Decoupling | MCAP | An NMOS capacitor from VBN to VSS, sized for the phase margin with one cell on VBN. |
| PTAT loop | MP1, MPC1, MP2, MPC2, MPP1, MPP2, XRP1 to XRP3 | A beta multiplier with a 1 to 4 pair in weak and moderate inversion. The cascodes MPC1 and MPC2 hold both pair devices at the same drain voltage at any VDD. The loop current is the pair's gate-source difference over XRP. |
| CTAT loop | MC1, MC2, MCP1, MCP2, XRC1 to XRC5 | MC2 follows MC1 and holds MC1's gate-source voltage across XRC, so the loop current is that voltage over XRC. |
| Flat sum | MSC, MSP, MSA1, MSA2 | Copies of both loop currents summed into a stacked NMOS diode. The CTAT part falls and the PTAT part rises with temperature. |
| Larger of the two | MXP, MXA1, MXA2, MXD1, MXD2 | A copy of four PTAT currents against a copy of the flat sum. Whatever the PTAT copy carries beyond the flat sum flows into the weak stacked diode MXD. |
| Swing reference | MOA1, MOA2, MOD1, MOD2, XRS1, XRS2 | Two copies of the flat sum and two of the excess draw the larger of the flat sum and the PTAT copy through XRS from VDD. `ref` sits that drop below VDD. |
| Start-up | MSU1 to MSU6 | MSU3 and MSU4 in series pull `sd` low from the amplifier's bias. While either loop carries no current, the series PMOS detectors MSU1 and MSU2 cannot lift `sd`, and MSU5 and MSU6 feed current into both loops. Once both loops run, `sd` sits within 20 mV of VDD and the injectors are off. |

The regulated swing is the larger of two terms. The flat sum falls slowly with temperature and sits about 11 % higher at ss than at tt. The PTAT copy carries no threshold voltage, so it is the same at tt and ss, and it is set to about 0.325 V at 125 °C, where it takes over at tt.

## Why the reference takes the larger of two currents

A reference built from MOS gate-source voltages and resistors moves with the threshold voltage. The gate-source voltage of an sg13_lv_nmos in weak inversion is 45 mV to 55 mV higher at ss than at tt, and any mix of such a voltage with a PTAT difference that is flat over −40 °C to 125 °C lands about 11 % higher at ss. The swing that the body needs runs the other way, because the leakage of the off devices is highest at tt and 125 °C. The table gives the regulated swing at which the worst vector of the steering bench reaches 0.25 V with the tail gates 10 mV low, by linear interpolation between the three runs.

| Corner | Temperature (°C) | Worst at 0.29 V (V) | Worst at 0.31 V (V) | Worst at 0.33 V (V) | Regulated swing needed (V) |
|---|---|---|---|---|---|
| tt | −40 | 0.2581 | 0.2758 | 0.2933 | under 0.29 |
| tt | 25 | 0.2522 | 0.2687 | 0.2848 | under 0.29 |
| tt | 125 | 0.2312 | 0.2446 | 0.2574 | 0.318 |
| ss | −40 | 0.2615 | 0.2800 | 0.2984 | under 0.29 |
| ss | 25 | 0.2581 | 0.2756 | 0.2929 | under 0.29 |
| ss | 125 | 0.2416 | 0.2563 | 0.2706 | 0.301 |
| tt_rlow | −40 | 0.2574 | 0.2748 | 0.2919 | under 0.29 |
| tt_rlow | 25 | 0.2507 | 0.2667 | 0.2823 | under 0.29 |
| tt_rlow | 125 | 0.2281 | 0.2409 | 0.2531 | 0.325 |
| ss_rlow | −40 | 0.2611 | 0.2792 | 0.2970 | under 0.29 |
| ss_rlow | 25 | 0.2562 | 0.2730 | 0.2895 | under 0.29 |
| ss_rlow | 125 | 0.2364 | 0.2501 | 0.2633 | 0.310 |

Made by `python3 -m study.bias.need`, which runs the steering deck with its ideal stand-in bias at each swing, on the extracted netlists in `build/extracted`. tessera_and2_1 and tessera_xor2_1 have no extracted netlist there and are left out.

A single flat reference cannot give 0.325 V at tt and 125 °C and stay under the regulated_swing limit of 0.35 V and the tail current limit of 52 µA at ss with res_bcs. The larger of a flat reference near 0.30 V at tt and a PTAT reference near 0.325 V at 125 °C can, because the PTAT term has no process spread where the need is highest.

## Devices

Sizes are final. The resistors are straight segments of 0.5 µm width, and each rhigh resistor is split into equal segments so that their head resistance stays in the same share, which keeps the ratio of XRS to XRC and XRP at every resistor corner. A resistor drawn in other segments changes the swing by about 1 % for each head added to or taken from XRS. Fingers is the `ng` of the schematic, and m counts parallel devices of that size.

| Name | Type | w (µm) | l (µm) | Fingers | m | Purpose |
|---|---|---|---|---|---|---|
| XRL1, XRL2, XRL3 | rppd | 0.5 | 4.6 | | | replica load, three segments as in the body |
| MRT | sg13_lv_nmos | 6 | 0.13 | 1 | 1 | replica top device, gate at VDD |
| MRM | sg13_lv_nmos | 6 | 0.13 | 1 | 1 | replica middle device, gate at VDD |
| MRB | sg13_lv_nmos | 4 | 0.13 | 1 | 1 | replica bottom device, gate at VDD |
| MRTAIL | sg13_lv_nmos | 8 | 0.5 | 2 | 1 | replica tail, gate on VBN |
| XRRT | rppd | 0.5 | 1.75 | | | replica tail resistor |
| MAR, MAP | sg13_lv_nmos | 1 | 2 | 1 | 1 | amplifier input pair, on `ref` and on `rep` |
| MLR, MLP | sg13_lv_pmos | 2 | 0.5 | 1 | 1 | amplifier PMOS diodes |
| MOR, MOP | sg13_lv_pmos | 2 | 0.5 | 1 | 2 | amplifier PMOS outputs, MOP drives VBN |
| MMR, MON | sg13_lv_nmos | 1 | 1 | 1 | 1 | amplifier NMOS mirror, MON drives VBN |
| MAT | sg13_lv_nmos | 1 | 1 | 1 | 1 | amplifier tail |
| MAB | sg13_lv_nmos | 1 | 1 | 1 | 1 | amplifier bias diode |
| XRB1 to XRB4 | rhigh | 0.5 | 4.9 | | | amplifier bias resistor, from VDD to MAB |
| MCAP | sg13_lv_nmos | 10 | 5 | 2 | 1 | VBN decoupling, source, drain and bulk on VSS |
| MP1 | sg13_lv_nmos | 4 | 1 | 1 | 1 | PTAT pair, diode side |
| MP2 | sg13_lv_nmos | 4 | 1 | 1 | 4 | PTAT pair, wide side over XRP |
| MPC1 | sg13_lv_nmos | 2 | 0.5 | 1 | 1 | PTAT cascode diode |
| MPC2 | sg13_lv_nmos | 2 | 0.5 | 1 | 4 | PTAT cascode |
| MPP1, MPP2 | sg13_lv_pmos | 2 | 2 | 1 | 1 | PTAT loop mirror, MPP2 is the diode |
| XRP1, XRP2, XRP3 | rhigh | 0.5 | 4.875 | | | PTAT resistor |
| MC1 | sg13_lv_nmos | 4 | 1 | 1 | 1 | CTAT device, its gate-source voltage sits across XRC |
| MC2 | sg13_lv_nmos | 16 | 0.5 | 4 | 1 | CTAT follower |
| MCP1, MCP2 | sg13_lv_pmos | 2 | 2 | 1 | 4 | CTAT loop mirror, MCP2 is the diode |
| XRC1 to XRC5 | rhigh | 0.5 | 4.49 | | | CTAT resistor |
| MSC | sg13_lv_pmos | 2 | 2 | 1 | 4 | CTAT copy into the flat sum |
| MSP | sg13_lv_pmos | 2 | 2 | 1 | 1 | PTAT copy into the flat sum |
| MSA1, MSA2 | sg13_lv_nmos | 4 | 1 and 0.5 | 1 | 1 | stacked diode of the flat sum |
| MXP | sg13_lv_pmos | 2 | 2 | 1 | 4 | PTAT copy against the flat sum |
| MXA1, MXA2 | sg13_lv_nmos | 4 | 1 and 0.5 | 1 | 1 | copy of the flat sum, cascoded |
| MXD1, MXD2 | sg13_lv_nmos | 1 | 4 | 1 | 1 | weak stacked diode for the excess |
| MOA1, MOA2 | sg13_lv_nmos | 4 | 1 and 0.5 | 1 | 2 | flat sum drawn through XRS |
| MOD1, MOD2 | sg13_lv_nmos | 1 | 4 | 1 | 2 | excess drawn through XRS |
| XRS1, XRS2 | rhigh | 0.5 | 4.51 | | | swing resistor, from VDD to `ref` |
| MSU1, MSU2 | sg13_lv_pmos | 2 | 2 | 1 | 2 | start-up detectors in series, on the CTAT and the PTAT mirror |
| MSU3, MSU4 | sg13_lv_nmos | 0.5 | 20 | 1 | 1 | start-up pull-down in series, gates on the amplifier bias |
| MSU5, MSU6 | sg13_lv_pmos | 0.5 | 10 | 1 | 1 | start-up injectors into the CTAT and the PTAT loop |

The gate areas add up to 169 µm² of NMOS, of which MCAP takes 50 µm², and 108 µm² of PMOS. The resistor bodies take 7.8 µm² of rppd and 32.8 µm² of rhigh. `python3 -m study.bias.devices` prints every device with its terminals and these sums.

## Operating point

Regulated swing of a unit cell (Y − Y_N of tessera_buf_1 with A at VDD and A_N at 0 V), the drop of the reference, and the cell's tail current, at both ends of the supply range.

| Corner | Resistors | Temperature (°C) | Swing at 1.08 V (V) | Swing at 1.2 V (V) | Reference drop at 1.08 V (V) | Tail current at 1.08 V (µA) | Tail current at 1.2 V (µA) | VBN at 1.08 V and 1.2 V (V) |
|---|---|---|---|---|---|---|---|---|
| tt | typ | −40 | 0.2947 | 0.3002 | 0.2940 | 39.9 | 40.6 | 0.462 / 0.459 |
| tt | typ | 25 | 0.2860 | 0.2910 | 0.2831 | 38.5 | 39.2 | 0.429 / 0.426 |
| tt | typ | 125 | 0.3169 | 0.3249 | 0.3100 | 42.1 | 43.1 | 0.395 / 0.394 |
| tt | wcs | −40 | 0.2869 | 0.2922 | 0.2866 | 35.5 | 36.2 | 0.452 / 0.450 |
| tt | wcs | 25 | 0.2752 | 0.2799 | 0.2727 | 33.9 | 34.4 | 0.417 / 0.414 |
| tt | wcs | 125 | 0.3071 | 0.3143 | 0.3008 | 37.2 | 38.1 | 0.380 / 0.378 |
| tt | bcs | −40 | 0.3057 | 0.3118 | 0.3046 | 45.7 | 46.6 | 0.473 / 0.471 |
| tt | bcs | 25 | 0.3015 | 0.3071 | 0.2980 | 44.8 | 45.7 | 0.445 / 0.442 |
| tt | bcs | 125 | 0.3324 | 0.3420 | 0.3253 | 48.8 | 50.2 | 0.414 / 0.414 |
| ss | typ | −40 | 0.3245 | 0.3321 | 0.3250 | 43.9 | 45.0 | 0.525 / 0.523 |
| ss | typ | 25 | 0.3189 | 0.3254 | 0.3177 | 42.9 | 43.8 | 0.496 / 0.494 |
| ss | typ | 125 | 0.3168 | 0.3242 | 0.3117 | 42.1 | 43.0 | 0.450 / 0.447 |
| ss | wcs | −40 | 0.3170 | 0.3241 | 0.3178 | 39.2 | 40.1 | 0.515 / 0.513 |
| ss | wcs | 25 | 0.3083 | 0.3142 | 0.3074 | 37.9 | 38.7 | 0.484 / 0.481 |
| ss | wcs | 125 | 0.3053 | 0.3121 | 0.3004 | 37.0 | 37.8 | 0.434 / 0.431 |
| ss | bcs | −40 | 0.3349 | 0.3436 | 0.3350 | 50.0 | 51.3 | 0.537 / 0.535 |
| ss | bcs | 25 | 0.3337 | 0.3415 | 0.3322 | 49.6 | 50.8 | 0.512 / 0.510 |
| ss | bcs | 125 | 0.3368 | 0.3453 | 0.3320 | 49.4 | 50.7 | 0.471 / 0.470 |

Made by `python3 -m study.bias.operating`, which also refuses a corner whose start-up node is more than 0.2 V below VDD. At the four sign-off corners (tt and tt_rlow at 1.2 V, ss and ss_rlow at 1.08 V) the swing is 0.291 V to 0.342 V and meets the need of the table above everywhere. The least margins are at ss and 125 °C (0.305 V against 0.301 V), at tt and 25 °C (0.291 V against about 0.287 V, extrapolated below the lowest run) and at tt and 125 °C (0.325 V against 0.318 V). Between 1.08 V and 1.2 V the swing rises by 1.7 % to 2.9 %, against 11 % for a divider of VDD.

## Bench figures over every corner

| Corner | Resistors | Temperature (°C) | Tail current (µA) | Swing (V) | Start-up (µs) | Phase margin, 1 cell (deg) | Phase margin, 256 cells (deg) | Ripple (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | typ | −40 | 40.6 | 0.3002 | 1.01 | 72.1 | 94.3 | 3.24 |
| tt | typ | 25 | 39.2 | 0.2910 | 1.02 | 75.0 | 93.8 | 2.80 |
| tt | typ | 125 | 43.1 | 0.3249 | 1.07 | 78.9 | 93.9 | 2.38 |
| tt | wcs | −40 | 36.2 | 0.2922 | 0.97 | 71.9 | 93.8 | 3.02 |
| tt | wcs | 25 | 34.4 | 0.2799 | 1.01 | 74.8 | 93.4 | 2.57 |
| tt | wcs | 125 | 38.1 | 0.3143 | 1.09 | 78.5 | 93.6 | 2.23 |
| tt | bcs | −40 | 46.6 | 0.3118 | 1.02 | 72.2 | 94.9 | 3.49 |
| tt | bcs | 25 | 45.7 | 0.3071 | 1.02 | 75.1 | 94.3 | 3.06 |
| tt | bcs | 125 | 50.2 | 0.3420 | 1.05 | 79.3 | 94.3 | 2.56 |
| ss | typ | −40 | 43.9 | 0.3245 | 1.12 | 73.3 | 93.5 | 3.64 |
| ss | typ | 25 | 42.9 | 0.3189 | 1.14 | 75.8 | 93.2 | 3.17 |
| ss | typ | 125 | 42.1 | 0.3168 | 1.25 | 79.7 | 93.1 | 2.47 |
| ss | wcs | −40 | 39.2 | 0.3170 | 1.16 | 73.2 | 93.1 | 3.41 |
| ss | wcs | 25 | 37.9 | 0.3083 | 1.17 | 75.6 | 92.9 | 2.93 |
| ss | wcs | 125 | 37.0 | 0.3053 | 1.32 | 79.4 | 92.9 | 2.28 |
| ss | bcs | −40 | 50.0 | 0.3349 | 1.08 | 73.5 | 94.1 | 3.91 |
| ss | bcs | 25 | 49.6 | 0.3337 | 1.11 | 76.0 | 93.6 | 3.44 |
| ss | bcs | 125 | 49.4 | 0.3368 | 1.20 | 80.1 | 93.3 | 2.71 |

Made by `python3 -m study.bias.dynamics`, which runs `benches/bias.sp` under its own header at every process, resistor corner and temperature, at the process's sign-off supply, and reads the figures with `benches/bias.py`. The start-up is the longer of the one-cell and the 256-cell load. The ripple is with 256 cells switching together behind the VBN wiring.

## Checks of the bench's method

| Cells | Opened at the replica gate (deg) | Bench, two cut copies (deg) |
|---|---|---|
| 1 | 71.6 | 75.0 |
| 256 | 93.6 | 93.8 |

Made by `python3 -m study.bias.loop_check` at tt, res_typ and 25 °C. The second column opens an edited copy of the cell at the replica's tail gate, with a 1 GH inductor for the operating point and a 1 F capacitor for ac, and takes the loop gain as −v(VBN)/v(gate). In that copy the replica gate no longer loads VBN, which is the likely reason that it reads 3.4 degrees lower with one cell. The bench cuts nothing: one copy takes a current into VBN and gives the return path through the replica, and a second copy takes a current into `rep` and gives the forward path through the amplifier into VBN and its load.

| Cells | Load | VBN at the far end (V) | Ripple at the far end (mV) |
|---|---|---|---|
| 8 | one instance at the far end | 0.4265 | 0.71 |
| 8 | 8 instances along the wiring | 0.4265 | 0.70 |
| 256 | one instance at the far end | 0.4264 | 2.80 |
| 256 | 8 instances along the wiring | 0.4264 | 2.74 |

Made by `python3 -m study.bias.lumped` at tt, res_typ and 25 °C. Eight separate cells of tessera_buf_1 give the same VBN and ripple as one instance with m=8, and eight instances of m=32 spread along the wiring give 2 % less ripple than the lumped m=256 at its far end, so the bench's lumped load is the slightly worse case. The bench itself reads 2.80 mV at the same corner.

## Mismatch

| Corner | Resistors | Temperature (°C) | Mean replica swing (V) | Sigma (mV) | Least (V) | Greatest (V) |
|---|---|---|---|---|---|---|
| tt | typ | 25 | 0.2926 | 12.6 | 0.2709 | 0.3148 |
| ss | wcs | 125 | 0.3037 | 17.4 | 0.2500 | 0.3359 |
| tt | bcs | 125 | 0.3427 | 17.7 | 0.2989 | 0.3754 |

Made by `python3 -m study.bias.mismatch`, 30 samples with seeds 1 to 30 and the kit's mismatch libraries, at the corner's sign-off supply. The figure is the replica's own swing, VDD less `rep`, so the mismatch of the unit cell is left out. With `--only GROUP` the script keeps the mismatch of one group of the schematic and sets mm_ok=0 on every other device of the cell, which splits the sigma by block.

| Group | Sigma at tt, 25 °C (mV) | Sigma at ss, res_wcs, 125 °C (mV) | Sigma at tt, res_bcs, 125 °C (mV) |
|---|---|---|---|
| replica | 0.1 | 0.1 | 0.2 |
| amplifier | 6.3 | 8.5 | 10.1 |
| PTAT loop | 3.0 | 11.3 | 12.2 |
| CTAT loop | 4.6 | 1.0 | 0.8 |
| flat sum | 9.2 | 1.2 | 0.8 |
| PTAT copy less the flat sum | 0.0 | 6.2 | 5.6 |
| swing reference | 8.9 | 7.9 | 9.2 |

The groups decoupling and start-up carry no current that sets the swing, and their runs stop because every sample gives the same swing. The amplifier's offset comes from its input pair in strong inversion, whose low transconductance refers the mismatch of the PMOS diodes to the input, and the mirrors of the flat sum and of the swing reference run at 5 µA to 20 µA in 4 µm² devices. The PTAT loop carries most of the spread at 125 °C, where it sets the swing, because the 65 mV difference of its pair is scaled up five times.

## Bench

`benches/bias.sp` is written by `benches/make_bias.py`, and `benches/bias.py` reads the start-up, loop gain and ripple from the files that the deck writes into its run folder. To run it, you use a configuration that includes the project's and adds the bench:

```
include = "signoff/tessera.toml"

[[bench]]
name = "bias"
deck = "benches/bias.sp"
post = "python3 benches/bias.py"
```

`signoff sim CONFIG bias --schematic -j 3` then measured every row of the bias cell on the schematics, at every sign-off corner.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| tail_current | 30 µA to 52 µA | 50.16 µA | tt_rlow, 125 °C | 37.02 µA to 50.16 µA |
| regulated_swing | 0.25 V to 0.35 V | 0.3420 V | tt_rlow, 125 °C | 0.2910 V to 0.3420 V |
| start_up | at most 2 µs | 1.318 µs | ss, 125 °C | 1.013 µs to 1.318 µs |
| bias_phase_margin | at least 45° | 75.0° | tt, 1 cell | 75.0° to 94.3° |
| bias_ripple | at most 5 mV | 3.06 mV | tt_rlow | 2.28 mV to 3.06 mV |

The 24 runs took 7 min 53 s with three cores, about 60 s each on one core, so a corner with its three temperatures, two loads and default run takes about 6 min on one core. The deck probes the cell's inner nets `rep` and `ref`, which the extracted netlist must keep under these names.

## Open issues

- Area. The devices alone take about 280 µm² of gate and 40 µm² of resistor body, so the cell will be well over the 60 sites aimed at. A variant with every reference device at the same W/L and a quarter of the area was run at the operating point only, with no script kept. Its swing moved by up to 16 % between 1.08 V and 1.2 V at ss and res_bcs, and its start-up stayed partly on at ss and −40 °C, so the sizes here were kept.
- Mismatch. The replica swing spreads by 13 mV to 18 mV (one sigma), which is larger than every margin against the need and than the 10 mV budget on VBN of the steering rule, counted as swing. Larger input and mirror devices or a trim would be needed, at more area.
- Between 25 °C and about 100 °C at tt the swing stays near 0.29 V to 0.30 V, and the PTAT term takes over only near 110 °C. The need was resolved at −40 °C, 25 °C and 125 °C only.
- The process corners sf and fs were not run.
