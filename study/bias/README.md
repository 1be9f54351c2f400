# tessera_bias_1 design study

tessera_bias_1 drives VBN, the tail gate net of up to 256 unit cells, so that a replica of the universal body's stack drops the regulated swing over its load. An amplifier compares the replica's low output with a swing reference, a voltage a fixed drop below VDD, and drives VBN until the two are equal. The drop is a current through the rppd resistor XRS. That current is set by a gate-source voltage over the rppd resistor XRC and a gate-source difference over the rppd resistor XRP, all three of the same width, so the resistor corner and the resistor temperature coefficient cancel in the drop. The CTAT part of the current flows from XRC straight through XRS, without a mirror, which keeps the mismatch of the drop small. The tail current then follows the rppd load of the cells, as the operating point of the library expects. The amplifier is biased from a resistor, the PTAT loop carries its own start-up, and the cell starts with every node at 0 V and no pin but VBN, VDD and VSS.

The schematic is `cdl/tessera_bias_1.cdl`. Every figure here is from ngspice 45 on that schematic and on the schematic of tessera_buf_1, with the kit's sg13_lv models, and the command that made it is given with each table. The study runs on the schematic; sign-off judges the drawn cell on its extracted netlist, where the layout's fingers and resistor segments move the figures (design review, rows B1 and B4).

## Circuit

| Block | Devices | What it does |
|---|---|---|
| Replica | XRL1 to XRL3, MRT, MRM, MRB, MRTAIL, XRRT | One load of three rppd segments, one on device per tree level with its gate at VDD, the tail on VBN and the tail resistor, all at the body's sizes. Its low output is `rep`. |
| Amplifier | MAR, MAP, MLR, MLP, MOR, MOP, MMR, MON, MAT, MAB, XRB1 to XRB4 | A symmetrical OTA with unit current gain to its output. The NMOS pair in weak inversion compares `rep` with `ref`, PMOS diodes fold both sides up, and the output pair swings VBN. Its tail current comes from the resistor XRB into MAB. |
| Decoupling | MCAP, XRZ | An NMOS capacitor on VBN with XRZ in series, whose zero lifts the phase margin with one cell on VBN. |
| PTAT loop | MP1, MPC1, MP2, MPC2, MPP1, MPP2, XRP1 to XRP10 | A beta multiplier with a 1 to 8 pair in weak inversion. The cascodes MPC1 and MPC2 hold both pair devices at the same drain voltage at any VDD. The loop current is the pair's gate-source difference over XRP. |
| CTAT term | MCB, MC1, MC2, XRC1 to XRC10 | MCB biases MC1 with three PTAT currents. MC2 follows MC1 and holds MC1's gate-source voltage across XRC, and its drain takes that current from `ref`, so it flows through XRS. |
| PTAT term | MSP, MSA, MOA | A copy of the PTAT current through an NMOS mirror in strong inversion, drawn from `ref`. |
| Excess | MXP, MXA, MXC, XRX1 to XRX5, MXD1, MXD2, MOD1, MOD2 | A PTAT copy of about eight loop currents against twice both terms. MXC and XRX, at half the resistance of XRC, copy the CTAT term as a second follower on MC2's gate. Whatever the PTAT copy carries beyond the two terms flows into the stacked diode MXD, and MOD draws half of it through XRS. |
| Swing resistor | XRS1 to XRS9 | From VDD to `ref`. The drop is XRS times the larger of the sum of both terms and about four PTAT currents. |
| Start-up | MSU1 to MSU4, MSB1 to MSB3 | MSU2 and MSU3 in series pull `sd` low from the amplifier's bias. While the PTAT loop carries no current, the PMOS detector MSU1 cannot lift `sd`, and MSU4 feeds current into the loop. Once it runs, `sd` sits within 20 mV of VDD. MSB2 holds `sv` low once VBN is up; until then MSB1 lifts `sv` and MSB3 adds tail current to the amplifier, so that VBN slews faster into 256 cells. |

The regulated swing is the larger of two terms. The sum of both terms, the flat sum, is nearly flat over temperature and sits about 9 % higher at ss and 1.08 V than at tt and 1.2 V. The PTAT copy carries no threshold voltage, so it is the same at tt and ss, and it is set to about 0.328 V at 125 °C, where it takes over at tt.

## Why the reference takes the larger of two currents

A reference built from MOS gate-source voltages and resistors moves with the threshold voltage. The gate-source voltage of an sg13_lv_nmos in weak inversion is 45 mV to 55 mV higher at ss than at tt, and any mix of such a voltage with a PTAT difference that is flat over −40 °C to 125 °C lands about 10 % higher at ss. The swing that the body needs runs the other way, because the leakage of the off devices is highest at tt and 125 °C. The table gives the regulated swing at which the worst vector of the steering bench reaches 0.25 V with the tail gates 10 mV low, by linear interpolation between the three runs.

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

Sizes are final. The resistors are straight segments of 0.5 µm width. XRS, XRC, XRP and XRX are rppd segments of one length, 5 µm, so that their head resistance stays in the same share, which keeps the ratio of XRS to XRC and XRP at every resistor corner. rppd spreads by ±10 % over the resistor corners against ±25 % for rhigh, and its mismatch in the kit's model is about a third of rhigh's for the same body, which is why the reference moved from rhigh to rppd. Fingers is the `ng` of the schematic, and m counts parallel devices of that size.

| Name | Type | w (µm) | l (µm) | Fingers | m | Purpose |
|---|---|---|---|---|---|---|
| XRL1, XRL2, XRL3 | rppd | 0.5 | 4.6 | | | replica load, three segments as in the body |
| MRT | sg13_lv_nmos | 6 | 0.13 | 1 | 1 | replica top device, gate at VDD |
| MRM | sg13_lv_nmos | 6 | 0.13 | 1 | 1 | replica middle device, gate at VDD |
| MRB | sg13_lv_nmos | 4 | 0.13 | 1 | 1 | replica bottom device, gate at VDD |
| MRTAIL | sg13_lv_nmos | 8 | 0.5 | 2 | 1 | replica tail, gate on VBN |
| XRRT | rppd | 0.5 | 1.75 | | | replica tail resistor |
| MAR, MAP | sg13_lv_nmos | 10 | 2.5 | 1 | 1 | amplifier input pair, on `ref` and on `rep` |
| MLR, MLP | sg13_lv_pmos | 3 | 1 | 1 | 3 | amplifier PMOS diodes |
| MOR, MOP | sg13_lv_pmos | 3 | 1 | 1 | 3 | amplifier PMOS outputs, MOP drives VBN |
| MMR, MON | sg13_lv_nmos | 1.5 | 6 | 1 | 1 | amplifier NMOS mirror, MON drives VBN |
| MAT | sg13_lv_nmos | 1 | 4 | 1 | 1 | amplifier tail |
| MAB | sg13_lv_nmos | 1 | 1 | 1 | 1 | amplifier bias diode |
| XRB1 to XRB4 | rhigh | 0.5 | 4.9 | | | amplifier bias resistor, from VDD to MAB |
| MCAP | sg13_lv_nmos | 10 | 6 | 2 | 1 | VBN decoupling, gate on VBN, source, drain on `vz`, bulk on VSS |
| XRZ | rhigh | 0.5 | 2.5 | | | series resistor of MCAP, from `vz` to VSS |
| MP1 | sg13_lv_nmos | 10 | 1 | 1 | 1 | PTAT pair, diode side |
| MP2 | sg13_lv_nmos | 10 | 1 | 1 | 8 | PTAT pair, wide side over XRP |
| MPC1 | sg13_lv_nmos | 2 | 0.5 | 1 | 1 | PTAT cascode diode |
| MPC2 | sg13_lv_nmos | 2 | 0.5 | 1 | 8 | PTAT cascode |
| MPP1, MPP2 | sg13_lv_pmos | 3 | 3 | 1 | 1 | PTAT loop mirror, MPP2 is the diode |
| XRP1 to XRP10 | rppd | 0.5 | 5 | | | PTAT resistor |
| MCB | sg13_lv_pmos | 2 | 2 | 1 | 3 | bias of MC1 from the PTAT mirror |
| MC1 | sg13_lv_nmos | 10 | 2 | 1 | 1 | CTAT device, its gate-source voltage sits across XRC |
| MC2 | sg13_lv_nmos | 16 | 0.5 | 4 | 1 | CTAT follower, drain on `ref` |
| XRC1 to XRC10 | rppd | 0.5 | 5 | | | CTAT resistor |
| MSP | sg13_lv_pmos | 1.9 | 2 | 1 | 1 | PTAT copy into MSA |
| MSA, MOA | sg13_lv_nmos | 1.5 | 6 | 1 | 1 | PTAT term mirror, MOA draws it from `ref` |
| MXP | sg13_lv_pmos | 1.9 | 2 | 1 | 8 | PTAT copy against both terms |
| MXA | sg13_lv_nmos | 1.5 | 6 | 1 | 2 | twice the PTAT term |
| MXC | sg13_lv_nmos | 16 | 0.5 | 4 | 2 | twice the CTAT term, a follower on MC2's gate |
| XRX1 to XRX5 | rppd | 0.5 | 5 | | | source resistor of MXC, half of XRC |
| MXD1, MXD2 | sg13_lv_nmos | 2 | 2 | 1 | 1 | stacked diode for the excess |
| MOD1, MOD2 | sg13_lv_nmos | 2 | 4 | 1 | 1 | half the excess, drawn from `ref` |
| XRS1 to XRS9 | rppd | 0.5 | 5 | | | swing resistor, from VDD to `ref` |
| MSU1 | sg13_lv_pmos | 2 | 2 | 1 | 2 | start-up detector on the PTAT mirror |
| MSU2, MSU3 | sg13_lv_nmos | 0.5 | 20 | 1 | 1 | start-up pull-down in series, gates on the amplifier bias |
| MSU4 | sg13_lv_pmos | 0.5 | 10 | 1 | 1 | start-up injector into the PTAT loop |
| MSB1 | sg13_lv_pmos | 1 | 6 | 1 | 1 | pull-up of `sv` from the PTAT mirror |
| MSB2 | sg13_lv_nmos | 1 | 5 | 1 | 1 | VBN detector, holds `sv` low once VBN is up |
| MSB3 | sg13_lv_nmos | 2 | 2 | 1 | 1 | extra amplifier tail while `sv` is high |

The gate areas add up to 371 µm² of NMOS, of which MCAP takes 60 µm² and MP2 80 µm², and 119 µm² of PMOS. The resistor bodies take 92.8 µm² of rppd and 11.1 µm² of rhigh. The schematic before this change had 169 µm² of NMOS, 108 µm² of PMOS, 7.8 µm² of rppd and 32.8 µm² of rhigh. `python3 -m study.bias.devices` prints every device with its terminals and these sums.

## Operating point

Regulated swing of a unit cell (Y − Y_N of tessera_buf_1 with A at VDD and A_N at 0 V), the drop of the reference, and the cell's tail current, at both ends of the supply range.

| Corner | Resistors | Temperature (°C) | Swing at 1.08 V (V) | Swing at 1.2 V (V) | Reference drop at 1.08 V (V) | Tail current at 1.08 V (µA) | Tail current at 1.2 V (µA) | VBN at 1.08 V and 1.2 V (V) |
|---|---|---|---|---|---|---|---|---|
| tt | typ | −40 | 0.3045 | 0.3067 | 0.3052 | 41.2 | 41.5 | 0.465 / 0.462 |
| tt | typ | 25 | 0.3001 | 0.3024 | 0.3005 | 40.4 | 40.7 | 0.435 / 0.431 |
| tt | typ | 125 | 0.3209 | 0.3274 | 0.3208 | 42.6 | 43.5 | 0.397 / 0.395 |
| tt | wcs | −40 | 0.3007 | 0.3028 | 0.3014 | 37.2 | 37.5 | 0.457 / 0.454 |
| tt | wcs | 25 | 0.2948 | 0.2971 | 0.2953 | 36.3 | 36.6 | 0.426 / 0.422 |
| tt | wcs | 125 | 0.3174 | 0.3240 | 0.3175 | 38.5 | 39.3 | 0.385 / 0.383 |
| tt | bcs | −40 | 0.3090 | 0.3112 | 0.3096 | 46.2 | 46.5 | 0.475 / 0.471 |
| tt | bcs | 25 | 0.3063 | 0.3086 | 0.3066 | 45.5 | 45.9 | 0.447 / 0.443 |
| tt | bcs | 125 | 0.3255 | 0.3319 | 0.3253 | 47.7 | 48.7 | 0.411 / 0.409 |
| ss | typ | −40 | 0.3350 | 0.3374 | 0.3360 | 45.4 | 45.7 | 0.529 / 0.525 |
| ss | typ | 25 | 0.3304 | 0.3330 | 0.3312 | 44.5 | 44.8 | 0.501 / 0.497 |
| ss | typ | 125 | 0.3298 | 0.3339 | 0.3301 | 43.8 | 44.3 | 0.456 / 0.452 |
| ss | wcs | −40 | 0.3311 | 0.3335 | 0.3322 | 41.0 | 41.3 | 0.521 / 0.517 |
| ss | wcs | 25 | 0.3250 | 0.3276 | 0.3259 | 40.0 | 40.3 | 0.491 / 0.487 |
| ss | wcs | 125 | 0.3229 | 0.3277 | 0.3233 | 39.1 | 39.7 | 0.443 / 0.439 |
| ss | bcs | −40 | 0.3395 | 0.3420 | 0.3404 | 50.7 | 51.1 | 0.539 / 0.534 |
| ss | bcs | 25 | 0.3366 | 0.3393 | 0.3373 | 50.0 | 50.4 | 0.513 / 0.509 |
| ss | bcs | 125 | 0.3386 | 0.3423 | 0.3388 | 49.7 | 50.2 | 0.472 / 0.468 |

Made by `python3 -m study.bias.operating`, which also refuses a corner whose start-up node is more than 0.2 V below VDD. At the four sign-off corners (tt and tt_rlow at 1.2 V, ss and ss_rlow at 1.08 V) the swing is 0.302 V to 0.340 V, and over every process, resistor corner and temperature at its sign-off supply it is 0.2971 V to 0.3395 V with a tail current of 36.6 µA to 50.7 µA. It meets the need of the table above everywhere. The least margins are at tt_rlow and 125 °C (0.332 V against 0.325 V) and at tt and 125 °C (0.327 V against 0.318 V). At tt, res_typ and 25 °C the swing is 0.302 V. The resistor corners move it by −1.8 % and +2.0 % there, against −3.8 % and +5.5 % before the reference moved to rppd. Between 1.08 V and 1.2 V the swing rises by 0.7 % to 2.1 %, against 11 % for a divider of VDD.

## Amplifier headroom and start-up boost

The input pair MAR and MAP runs in weak inversion, and its drain-source voltage is the gate-source voltage of the pair plus the regulated swing less the source-gate voltage of the PMOS diodes MLR and MLP. The pair falls out of saturation first at 125 °C, where the swing and its saturation voltage are highest. The four PMOS of the amplifier are therefore three parallel devices (m=3) of 3 µm by 1 µm each, with MOR and MOP still at unit gain. Against the former single device of 3 µm by 1.5 µm, the source-gate voltage of the diodes is 0.11 V to 0.15 V lower at 125 °C. Their gate area is twice the former one, which keeps the replica swing's sigma at its former value. Three parallel devices at the former length of 1.5 µm gave the same headroom, but their gate capacitance lowered the phase margin with one cell to 48° at tt_rlow and −40 °C.

MSB2 must hold `sv` low enough at 125 °C that MSB3 adds no tail current once VBN is up. MSB1 is 6 µm long, half its former current, so `sv` sits lower there and MSB3 carries at most 2 % of the current of MAT.

| Corner | Temperature (°C) | Pair VDS (V) | Pair vdss (V) | Least VDS − vdss (mV) | VSG of MLP (V) | MSB3 (µA) | MAT (µA) | MSB3 / MAT (%) |
|---|---|---|---|---|---|---|---|---|
| tt | −40 | 0.201 | 0.095 | 106 | 0.420 | 0.000 | 3.53 | 0.0 |
| tt | 25 | 0.194 | 0.119 | 75 | 0.389 | 0.001 | 3.64 | 0.0 |
| tt | 125 | 0.222 | 0.157 | 65 | 0.326 | 0.075 | 3.93 | 1.9 |
| ss | −40 | 0.205 | 0.092 | 113 | 0.453 | 0.000 | 2.53 | 0.0 |
| ss | 25 | 0.195 | 0.115 | 80 | 0.421 | 0.000 | 2.60 | 0.0 |
| ss | 125 | 0.198 | 0.153 | 46 | 0.353 | 0.021 | 2.83 | 0.7 |
| tt_rlow | −40 | 0.203 | 0.097 | 106 | 0.429 | 0.000 | 4.33 | 0.0 |
| tt_rlow | 25 | 0.197 | 0.121 | 76 | 0.399 | 0.001 | 4.45 | 0.0 |
| tt_rlow | 125 | 0.224 | 0.160 | 63 | 0.338 | 0.082 | 4.76 | 1.7 |
| ss_rlow | −40 | 0.209 | 0.095 | 115 | 0.467 | 0.000 | 3.58 | 0.0 |
| ss_rlow | 25 | 0.202 | 0.119 | 83 | 0.437 | 0.000 | 3.67 | 0.0 |
| ss_rlow | 125 | 0.208 | 0.157 | 52 | 0.373 | 0.023 | 3.90 | 0.6 |

Made by `python3 -m study.bias.headroom` at the four sign-off corners, on tessera_bias_1 with one unit cell. The saturation voltage is the model's vdss, and the least margin of MAR and MAP is given. With the former sizes the margin was −58 mV to −69 mV at 125 °C and −20 mV to −1 mV at 25 °C, and MSB3 carried 20 % of the tail current at tt and tt_rlow and 125 °C.

## Bench figures over every corner

| Corner | Resistors | Temperature (°C) | Tail current (µA) | Swing (V) | Start-up (µs) | Phase margin, 1 cell (deg) | Phase margin, 256 cells (deg) | Ripple (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | typ | −40 | 41.5 | 0.3067 | 1.17 | 61.0 | 86.3 | 3.30 |
| tt | typ | 25 | 40.7 | 0.3024 | 1.22 | 63.8 | 86.6 | 2.88 |
| tt | typ | 125 | 43.5 | 0.3274 | 1.10 | 62.7 | 87.0 | 2.39 |
| tt | wcs | −40 | 37.5 | 0.3028 | 1.21 | 60.8 | 86.2 | 3.11 |
| tt | wcs | 25 | 36.6 | 0.2971 | 1.26 | 65.5 | 86.5 | 2.71 |
| tt | wcs | 125 | 39.3 | 0.3240 | 1.11 | 64.4 | 86.9 | 2.28 |
| tt | bcs | −40 | 46.5 | 0.3112 | 1.13 | 60.0 | 86.5 | 3.49 |
| tt | bcs | 25 | 45.9 | 0.3086 | 1.17 | 61.2 | 86.7 | 3.07 |
| tt | bcs | 125 | 48.7 | 0.3319 | 1.09 | 60.6 | 87.1 | 2.52 |
| ss | typ | −40 | 45.4 | 0.3350 | 1.41 | 63.3 | 86.3 | 3.74 |
| ss | typ | 25 | 44.5 | 0.3304 | 1.46 | 64.0 | 86.6 | 3.26 |
| ss | typ | 125 | 43.8 | 0.3298 | 1.48 | 63.0 | 87.2 | 2.54 |
| ss | wcs | −40 | 41.0 | 0.3311 | 1.46 | 63.9 | 86.2 | 3.54 |
| ss | wcs | 25 | 40.0 | 0.3250 | 1.51 | 66.0 | 86.5 | 3.07 |
| ss | wcs | 125 | 39.1 | 0.3229 | 1.53 | 64.6 | 87.1 | 2.38 |
| ss | bcs | −40 | 50.7 | 0.3395 | 1.35 | 61.4 | 86.4 | 3.95 |
| ss | bcs | 25 | 50.0 | 0.3366 | 1.40 | 61.4 | 86.7 | 3.47 |
| ss | bcs | 125 | 49.7 | 0.3386 | 1.43 | 61.0 | 87.3 | 2.72 |

Made by `python3 -m study.bias.dynamics`, which runs `benches/bias.sp` under its own header at every process, resistor corner and temperature, at the process's sign-off supply, and reads the figures with `benches/bias.py`. The start-up is the longer of the one-cell and the 256-cell load. The ripple is with 256 cells switching together from ideal 0.33 V ramps of 100 ps behind the VBN wiring. The phase margin with one cell is 60.0° at least, at tt_rlow and −40 °C. The start-up is 1.53 µs at most, at ss, res_wcs and 125 °C, where the amplifier's output current of a few microamperes slews VBN into 256 cells once MSB3 has turned off. The ripple is 3.95 mV at most, at ss_rlow and −40 °C. Without MSB1 to MSB3 it reached 2.59 µs, at ss, res_wcs and 125 °C.

## Checks of the bench's method

| Cells | Opened at the replica gate (deg) | Bench, two cut copies (deg) |
|---|---|---|
| 1 | 58.6 | 63.8 |
| 256 | 85.9 | 86.6 |

Made by `python3 -m study.bias.loop_check` at tt, res_typ and 25 °C. The second column opens an edited copy of the cell at the replica's tail gate, with a 1 GH inductor for the operating point and a 1 F capacitor for ac, and takes the loop gain as −v(VBN)/v(gate). In that copy the replica gate no longer loads VBN, which is the likely reason that it reads 5.2 degrees lower with one cell. The bench cuts nothing: one copy takes a current into VBN and gives the return path through the replica, and a second copy takes a current into `rep` and gives the forward path through the amplifier into VBN and its load.

| Cells | Load | VBN at the far end (V) | Ripple at the far end (mV) |
|---|---|---|---|
| 8 | one instance at the far end | 0.4314 | 1.57 |
| 8 | 8 instances along the wiring | 0.4314 | 1.57 |
| 256 | one instance at the far end | 0.4314 | 2.89 |
| 256 | 8 instances along the wiring | 0.4314 | 2.83 |

Made by `python3 -m study.bias.lumped` at tt, res_typ and 25 °C. Eight separate cells of tessera_buf_1 give the same VBN and ripple as one instance with m=8, and eight instances of m=32 spread along the wiring give 2 % less ripple than the lumped m=256 at its far end, so the bench's lumped load is the slightly worse case. The bench itself reads 2.88 mV at the same corner. This table was made before the amplifier's PMOS were widened and has not been run again. With eight cells the ripple is 1.57 mV, twice what it was before XRZ was put in series with MCAP, because MCAP decouples less above the zero.

## Mismatch

| Corner | Resistors | Temperature (°C) | Mean replica swing (V) | Sigma (mV) | Least (V) | Greatest (V) |
|---|---|---|---|---|---|---|
| tt | typ | 25 | 0.3018 | 3.8 | 0.2938 | 0.3088 |
| ss | wcs | 125 | 0.3218 | 4.1 | 0.3117 | 0.3312 |
| tt | bcs | 125 | 0.3310 | 5.8 | 0.3204 | 0.3433 |

Made by `python3 -m study.bias.mismatch`, 30 samples with seeds 1 to 30 and the kit's mismatch libraries, at the corner's sign-off supply. The seed is set by `.option seed` in each deck, because ngspice ignores `set rndseed` in `.spiceinit`, and `python3 -m study.bias.mismatch --check-seeds` checks that seed 1 run twice gives the same swing and that seed 2 gives another. The figure is the replica's own swing, VDD less `rep`, so the mismatch of the unit cell is left out. With `--only GROUP` the script keeps the mismatch of one group of the schematic and sets mm_ok=0 on every other device of the cell, which splits the sigma by block.

| Group | Sigma at tt, 25 °C (mV) | Sigma at ss, res_wcs, 125 °C (mV) | Sigma at tt, res_bcs, 125 °C (mV) |
|---|---|---|---|
| replica | 0.0 | 0.0 | 0.2 |
| amplifier | 1.7 | 2.2 | 2.5 |
| PTAT loop | 2.3 | 3.1 | 4.7 |
| CTAT term | 1.2 | 1.2 | 0.8 |
| PTAT term | 1.2 | 0.6 | 0.6 |
| excess | 0.0 | 0.6 | 1.4 |
| swing resistor | 1.2 | 1.5 | 1.1 |

Each group is named by the start of its comment in the schematic. The groups decoupling and start-up were not run, because they carry no current that sets the swing at 25 °C. The root of the summed group variances at tt and 25 °C is 3.5 mV. At tt and 25 °C the sigma was 12.6 mV with the reference of rhigh resistors and two mirror stages between each loop and XRS. The CTAT term now reaches XRS without a mirror, the PTAT term passes one NMOS mirror in strong inversion, and rppd has about a third of rhigh's mismatch for the same body, so the largest parts left are the PTAT loop and the amplifier. Thirty samples estimate a sigma to about ±13 %. The group table and the figure of 2.8 mV that this study gave before were made while `set rndseed` set the seed, which ngspice ignores, so their draws cannot be repeated. With the seed in the deck, the schematic before the amplifier's PMOS were widened gives 3.8 mV at tt and 25 °C with seeds 1 to 30, as the present one does. The group table has not been run again with working seeds. At tt and 125 °C the PTAT copy sets the swing, and the gate-source difference of its pair is scaled up about four times, so its mismatch shows there.

## Bench

`benches/bias.sp` is written by `benches/make_bias.py`, and `benches/bias.py` reads the start-up, loop gain and ripple from the files that the deck writes into its run folder. To run it, you use a configuration that includes the project's and adds the bench:

```
include = "signoff/tessera.toml"

[[bench]]
name = "bias"
deck = "benches/bias.sp"
post = "python3 benches/bias.py"
```

`signoff sim signoff/tessera.toml bias steering headroom -j 5 --out build/so_spec` measured every row of the bias cell on its extracted netlist, at every sign-off corner and at −40 °C, 25 °C and 125 °C.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| tail_current | 30 µA to 52 µA | 50.81 µA | ss_rlow, −40 °C | 39.30 µA to 50.81 µA |
| regulated_swing | 0.25 V to 0.35 V | 0.3401 V | ss_rlow, −40 °C | 0.3036 V to 0.3401 V |
| start_up | at most 2 µs | 1.698 µs | ss, 25 °C | 1.218 µs to 1.698 µs |
| bias_phase_margin | at least 45° | 54.1° | tt_rlow, 1 cell | 54.1° to 86.8° |
| bias_ripple | at most 5 mV | 4.00 mV | ss_rlow, −40 °C | 2.64 mV to 4.00 mV |

bias_ripple is met only with the deck's ideal drive, 0.33 V ramps of 100 ps into the 256 cells; with the 256 cells driven by tessera_buf_1 it fails, over 5 mV at every sign-off corner, as the pending list says (row review:R11_ripple_drive).

The phase margin row is judged at each corner's own temperature. The bench also prints it in the runs at −40 °C and 125 °C, where the least figure is 51.4° at tt_rlow and −40 °C with one cell. A true break of the loop at one cell reads about 7° lower than the bench (design review, row B14). The deck probes the cell's inner nets `rep` and `ref`, which the extracted netlist must keep under these names.

## Open issues

- Area. The devices take 490 µm² of gate and 104 µm² of resistor body, against 277 µm² and 41 µm² before the mismatch work, so the cell grows further beyond the planned row cut (design review, row B2). The PTAT pair (90 µm²), the amplifier's input pair (50 µm²) and MCAP (60 µm²) are the largest parts.
- Mismatch at 125 °C. At tt, res_bcs and 125 °C the PTAT copy sets the swing, and its sigma of 5.8 mV puts some samples under the need of 0.325 V at tt_rlow (least 0.320 V).
- Start-up boost. At 125 °C MSB2 still leaves `sv` a little above VSS, and MSB3 leaks up to 2 % of the amplifier's tail current at tt_rlow. Mismatch of MSB1 and MSB2 was not run, so the spread of that leak is not known.
- Window. The nominal swing at tt and 25 °C is 0.302 V against the goal of 0.300 V, and the highest corner is 0.3395 V against 0.343 V, so the flat sum leaves about 2 mV at each end for the extracted layout.
- The process corners sf, fs and ff were not run, so neither the headroom of the amplifier's input pair nor the threshold of the start-up boost was checked there.
