# Body candidates on extracted netlists

This study compares the fixes for the steering rule of the universal body on extracted layout. Every candidate starts from the netlists that `signoff extract` wrote for the 46-site body (4 µm tree, 8/0.5 µm tail in two fingers, three rppd 0.5 by 4.6 µm segments per load). The netlist editor turns them into each candidate, a replica bias with an ideal amplifier sets VBN, and ngspice runs every function and vector at every corner, resistor corner and bias error. The rule, the corners and the input levels are those of tessera-cml architecture (Operating point and Universal body): inputs at VDD and VDD − 0.25 V, swing |Y − Y_N| at least 0.25 V in the expected sense, the higher output within 0.05 V of VDD, and the tail's Vds − Vdsat at least 0.1 V.

## Candidates

| Name | Body | Regulated swing | Tail resistor | Width (sites) |
|---|---|---|---|---|
| drawn | the 46-site body as extracted | 0.30 V | none | 46 |
| wide | top and middle pairs 6 µm, bottom 4 µm, edited from the 46-site extraction | 0.33 V | rppd 0.5 by 1.69 µm (1.00 kΩ), also in the replica | 56 (estimate) |
| wide_drawn | the widened body as it is now drawn, from its own extraction, unedited | 0.33 V | rppd 0.5 by 1.75 µm, drawn | 55 (drawn) |
| two | two cascaded two-level stages, each cut from the 46-site tessera_mux2_1 | 0.30 V | none | 59 (estimate) |
| two_rt | as two, with a tail resistor in each stage | 0.30 V | rppd 0.5 by 1.69 µm per stage | 62 (estimate) |

On the two-stage body, tessera_buf_1, tessera_mux2_1 and tessera_latch_1 take one stage. tessera_maj3_1 is s = A ^ B followed by Y = s ? C : A, and tessera_ao21_1 is s = A1 & A2 followed by Y = s ? 1 : B1, with s on the middle level of the second stage.

## Netlist editor

`netedit.py` reads one extracted subcircuit and finds each device's role from the outputs down, so it does not depend on net names (the extractor leaves m10 and m11 unnamed in cells that do not use them). Top devices have a drain on an output (Y, Y_N, or Q, Q_N of the latch), middle devices on a net below a top device, bottom devices below those, and tail fingers have their gate on VBN. A netlist that does not fit this tree, a garbled line or a missing `.ends` stops the editor.

| Edit | What changes | What is kept |
|---|---|---|
| widths by role | w, and ad, as, pd, ps with the diffusion extent per µm and the count of width edges in the perimeter kept | every wiring capacitor (Cw) as extracted for the 4 µm layout |
| tail resistor | the fingers' VSS side moves to a new node, and an rppd of 0.5 by 1.69 µm (1.00 kΩ at res_typ, kit head resistance included) goes from it to VSS (an ideal resistor is an option) | no wiring to the resistor |
| two-level stage | the tied bottom pair is removed, its on branch joins the tail drain, and the off branch (its middle pair and the two top pairs above) is removed | wiring capacitors to removed nets are moved to VSS, so each kept net keeps its total, and the three-level wiring stays |

The junction scaling was checked against the widened layout once it was drawn. Its extraction gives exactly the editor's figures for a 6 µm device (1.14 µm² and 6.38 µm, or 2.04 µm² and 12.68 µm where the perimeter holds two widths). The link from the first stage to the second is not drawn, so it gets the wiring of the middle input column of tessera_mux2_1 (2.6 fF on s, 3.5 fF on s_N).

## Bias and vectors

A replica stack of the candidate (one load, one on device per level with its gate at VDD, the two tail fingers and any tail resistor) is regulated by an ideal amplifier (a tanh stage of gain 1000, bounded to the rails, behind a 1 kΩ and 1 µF filter) until VDD less the replica's low output equals the regulated swing. The cells' tail gates get VBN plus the bias error. The combinational cells run as one operating point with an instance per vector. The latch vectors run in one 20 ns transient. Each latch is written with GATE high, GATE is set at 2 ns, and D moves against the state at 4 ns. A 200 ns run of the worst latch vector gave the same figures to 0.1 mV.

## Steering, high level and tail headroom

Worst case over every function (tessera_buf_1, tessera_mux2_1, tessera_maj3_1, tessera_ao21_1, tessera_latch_1), every vector, tt 1.2 V 25 °C, ss 1.08 V 125 °C and ss 1.08 V −40 °C, res_typ, res_wcs and res_bcs, and a bias error of −10, 0 and +10 mV. A star marks a miss.

| Candidate | Worst swing (V) | Where | Worst droop (V) | Least margin (V) | Inner swing (V) | Runs with a miss |
|---|---|---|---|---|---|---|
| drawn | 0.217* | ss 125 °C, res_bcs, −10 mV, tessera_ao21_1 A1=1 A2=0 B1=0 | 0.043 | 0.149 | | 11 of 27 |
| wide | 0.263 | same vector | 0.032 | 0.123 | | 0 of 27 |
| wide_drawn | 0.263 | same vector | 0.031 | 0.121 | | 0 of 27 |
| two | 0.240* | ss 125 °C, res_bcs, −10 mV, tessera_latch_1 holding Q=1 against D=0 | 0.022 | 0.188 | 0.246* | 3 of 27 |
| two_rt | 0.247* | same vector | 0.021 | 0.149 | 0.252 | 1 of 27 |

The inner swing is that of s between the stages. Every corner, as swing at −10 / 0 / +10 mV, then the worst droop and least margin over the three errors and the range of cell tail current per stage:

| Candidate | Corner | Resistors | Swing (V) | Droop (V) | Margin (V) | Tail current (µA) |
|---|---|---|---|---|---|---|
| drawn | tt 1.2 V 25 °C | res_typ | 0.238* / 0.263 / 0.289 | 0.026 | 0.330 | 35.7 to 45.8 |
| drawn | tt 1.2 V 25 °C | res_wcs | 0.240* / 0.268 / 0.295 | 0.023 | 0.342 | 32.5 to 42.0 |
| drawn | tt 1.2 V 25 °C | res_bcs | 0.235* / 0.258 / 0.281 | 0.029 | 0.317 | 39.6 to 50.3 |
| drawn | ss 1.08 V 125 °C | res_typ | 0.222* / 0.237* / 0.252 | 0.040 | 0.165 | 36.2 to 44.0 |
| drawn | ss 1.08 V 125 °C | res_wcs | 0.226* / 0.242* / 0.259 | 0.037 | 0.179 | 33.0 to 40.3 |
| drawn | ss 1.08 V 125 °C | res_bcs | 0.217* / 0.231* / 0.244* | 0.043 | 0.149 | 40.2 to 48.5 |
| drawn | ss 1.08 V −40 °C | res_typ | 0.250 / 0.285 / 0.321 | 0.012 | 0.176 | 35.1 to 46.8 |
| drawn | ss 1.08 V −40 °C | res_wcs | 0.251 / 0.288 / 0.326 | 0.010 | 0.188 | 31.9 to 42.9 |
| drawn | ss 1.08 V −40 °C | res_bcs | 0.249* / 0.282 / 0.314 | 0.015 | 0.164 | 39.0 to 51.4 |
| wide | tt 1.2 V 25 °C | res_typ | 0.285 / 0.304 / 0.323 | 0.016 | 0.305 | 41.2 to 47.8 |
| wide | tt 1.2 V 25 °C | res_wcs | 0.287 / 0.307 / 0.327 | 0.014 | 0.317 | 37.6 to 43.8 |
| wide | tt 1.2 V 25 °C | res_bcs | 0.282 / 0.300 / 0.318 | 0.018 | 0.291 | 45.6 to 52.7 |
| wide | ss 1.08 V 125 °C | res_typ | 0.267 / 0.281 / 0.294 | 0.029 | 0.139 | 41.2 to 46.7 |
| wide | ss 1.08 V 125 °C | res_wcs | 0.271 / 0.285 / 0.299 | 0.026 | 0.152 | 37.6 to 42.7 |
| wide | ss 1.08 V 125 °C | res_bcs | 0.263 / 0.276 / 0.288 | 0.032 | 0.123 | 45.6 to 51.5 |
| wide | ss 1.08 V −40 °C | res_typ | 0.298 / 0.322 / 0.346 | 0.006 | 0.151 | 41.1 to 48.3 |
| wide | ss 1.08 V −40 °C | res_wcs | 0.298 / 0.323 / 0.348 | 0.005 | 0.162 | 37.5 to 44.3 |
| wide | ss 1.08 V −40 °C | res_bcs | 0.297 / 0.320 / 0.343 | 0.007 | 0.138 | 45.5 to 53.2 |
| wide_drawn | tt 1.2 V 25 °C | res_typ | 0.285 / 0.304 / 0.323 | 0.016 | 0.304 | 41.3 to 47.8 |
| wide_drawn | tt 1.2 V 25 °C | res_wcs | 0.287 / 0.307 / 0.327 | 0.014 | 0.315 | 37.7 to 43.7 |
| wide_drawn | tt 1.2 V 25 °C | res_bcs | 0.283 / 0.300 / 0.318 | 0.018 | 0.290 | 45.7 to 52.7 |
| wide_drawn | ss 1.08 V 125 °C | res_typ | 0.267 / 0.281 / 0.294 | 0.029 | 0.137 | 41.2 to 46.6 |
| wide_drawn | ss 1.08 V 125 °C | res_wcs | 0.271 / 0.285 / 0.299 | 0.026 | 0.151 | 37.6 to 42.7 |
| wide_drawn | ss 1.08 V 125 °C | res_bcs | 0.263 / 0.276 / 0.288 | 0.031 | 0.121 | 45.6 to 51.5 |
| wide_drawn | ss 1.08 V −40 °C | res_typ | 0.298 / 0.322 / 0.345 | 0.006 | 0.150 | 41.2 to 48.3 |
| wide_drawn | ss 1.08 V −40 °C | res_wcs | 0.298 / 0.323 / 0.348 | 0.005 | 0.161 | 37.6 to 44.2 |
| wide_drawn | ss 1.08 V −40 °C | res_bcs | 0.297 / 0.320 / 0.342 | 0.007 | 0.137 | 45.6 to 53.2 |
| two | tt 1.2 V 25 °C | res_typ | 0.253 / 0.285 / 0.317 | 0.011 | 0.367 | 35.6 to 45.8 |
| two | tt 1.2 V 25 °C | res_wcs | 0.253 / 0.286 / 0.320 | 0.010 | 0.377 | 32.4 to 41.9 |
| two | tt 1.2 V 25 °C | res_bcs | 0.252 / 0.283 / 0.313 | 0.013 | 0.354 | 39.5 to 50.3 |
| two | ss 1.08 V 125 °C | res_typ | 0.244* / 0.267 / 0.290 | 0.020 | 0.203 | 36.2 to 43.8 |
| two | ss 1.08 V 125 °C | res_wcs | 0.246* / 0.271 / 0.295 | 0.018 | 0.215 | 32.9 to 40.1 |
| two | ss 1.08 V 125 °C | res_bcs | 0.240* / 0.262 / 0.283 | 0.022 | 0.188 | 40.1 to 48.3 |
| two | ss 1.08 V −40 °C | res_typ | 0.256 / 0.296 / 0.338 | 0.004 | 0.213 | 35.1 to 46.7 |
| two | ss 1.08 V −40 °C | res_wcs | 0.256 / 0.297 / 0.341 | 0.003 | 0.223 | 31.9 to 42.9 |
| two | ss 1.08 V −40 °C | res_bcs | 0.257 / 0.295 / 0.335 | 0.004 | 0.201 | 38.9 to 51.3 |
| two_rt | tt 1.2 V 25 °C | res_typ | 0.265 / 0.284 / 0.305 | 0.010 | 0.329 | 37.3 to 43.7 |
| two_rt | tt 1.2 V 25 °C | res_wcs | 0.265 / 0.286 / 0.307 | 0.009 | 0.340 | 34.0 to 40.0 |
| two_rt | tt 1.2 V 25 °C | res_bcs | 0.263 / 0.282 / 0.301 | 0.011 | 0.316 | 41.3 to 48.1 |
| two_rt | ss 1.08 V 125 °C | res_typ | 0.251 / 0.268 / 0.283 | 0.018 | 0.164 | 37.3 to 42.6 |
| two_rt | ss 1.08 V 125 °C | res_wcs | 0.254 / 0.271 / 0.287 | 0.017 | 0.177 | 34.0 to 38.9 |
| two_rt | ss 1.08 V 125 °C | res_bcs | 0.247* / 0.263 / 0.277 | 0.021 | 0.149 | 41.2 to 47.0 |
| two_rt | ss 1.08 V −40 °C | res_typ | 0.272 / 0.296 / 0.320 | 0.003 | 0.175 | 37.2 to 44.1 |
| two_rt | ss 1.08 V −40 °C | res_wcs | 0.272 / 0.296 / 0.322 | 0.002 | 0.185 | 33.9 to 40.4 |
| two_rt | ss 1.08 V −40 °C | res_bcs | 0.272 / 0.295 / 0.318 | 0.004 | 0.163 | 41.2 to 48.6 |

The replica's own tail current at 0 mV is 36.4 to 44.8 µA for drawn, two and two_rt (per stage, so twice that per three-input cell of the two-stage body) and 40.0 to 49.3 µA for wide, inside the 30 to 52 µA of the operating point. With +10 mV of error a cell of the wide body draws up to 53.2 µA (ss −40 °C, res_bcs).

At ±20 mV the wide body still holds every corner, with a least swing of 0.2505 V (ss 125 °C, res_bcs, −20 mV), a droop of at most 0.036 V and a margin of at least 0.110 V. two_rt falls to 0.231 V there.

## Mismatch

Thirty samples (seeds 1 to 30) with the kit's mismatch libraries (mos_ss_mismatch, res_wcs_mismatch or res_bcs_mismatch), ss 1.08 V 125 °C, 0 mV, every function and vector. Each vector is its own instance with its own draws, and the replica draws too.

| Candidate | Resistors | Least swing (V) | Mean worst swing (V) | Worst droop (V) | Least margin (V) |
|---|---|---|---|---|---|
| wide | res_wcs | 0.271 | 0.280 | 0.028 | 0.152 |
| wide | res_bcs | 0.260 | 0.271 | 0.037 | 0.125 |
| wide_drawn | res_wcs | 0.271 | 0.280 | 0.028 | 0.149 |
| wide_drawn | res_bcs | 0.259 | 0.270 | 0.036 | 0.124 |
| two_rt | res_wcs | 0.254 | 0.264 | 0.022 | 0.177 |
| two_rt | res_bcs | 0.239* | 0.252 | 0.031 | 0.149 |
| drawn | res_wcs | 0.226* | 0.239 | 0.039 | 0.179 |
| drawn | res_bcs | 0.209* | 0.224 | 0.046 | 0.150 |

## Delay

Worst zero-crossing delay (ps) over every arc, side state and edge, each cell driving copies of itself (each copy loaded by one more copy), its input from a cell of the same kind, with regulated bias and no error. tt is res_typ, ss is 125 °C with res_wcs.

| Candidate | buf tt FO1 | buf tt FO4 | buf ss FO1 | buf ss FO4 | mux2 tt FO1 | mux2 tt FO4 | mux2 ss FO1 | mux2 ss FO4 | maj3 tt FO1 | maj3 tt FO4 | maj3 ss FO1 | maj3 ss FO4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn | 187 | 341 | 213 | 383 | 255 | 423 | 289 | 472 | 318 | 593 | 376 | 699 |
| wide | 217 | 402 | 248 | 453 | 308 | 523 | 351 | 582 | 380 | 725 | 442 | 834 |
| wide_drawn | 228 | 416 | 261 | 468 | 324 | 540 | 369 | 600 | 397 | 745 | 463 | 857 |
| two | 159 | 315 | 179 | 352 | 225 | 396 | 253 | 438 | 540 | 860 | 614 | 968 |
| two_rt | 158 | 314 | 179 | 351 | 225 | 395 | 253 | 437 | 538 | 857 | 612 | 966 |

The worst arc of tessera_mux2_1 is S (middle level), and of tessera_maj3_1 it is B on the three-level bodies and A on the two-stage body, where A passes both stages.

## Width

The 46-site body splits into the lower channel (3.36 µm), the lower device column (4.00), the gap with the VBN bar and the joining verticals (1.76), the top device column (4.00), the top channel (3.92) and the loads with the side margin (5.04). The widened body adds 2 µm to each device column and one rppd column (0.68 µm) for the tail resistor, 26.76 µm or 56 sites. It was drawn at 26.40 µm, 55 sites, with the tail resistor upright beside the tail, and the compact floorplan has since brought it to 18.72 µm, 39 sites. The two-stage body keeps the device columns, because each stage (a middle pair on its tail, two top pairs) fits one half row as the drawn halves do, but it needs a second pair of loads (six rppd segments, 4.08 µm) and four more programming columns (s, s_N and a third input pair, 1.92 µm), 59 sites, and 62 with a tail resistor per stage. Every candidate in the channel floorplan was over the 46 sites of body_area.

## Demonstrator weight

The 16-input majority maps to 53 kit cells at 1.385 ns, so an MCML cell must take less than 1.385 ns divided by the logic depth. On the two-stage body every three-input function that needs all three levels (maj3, ao21, xor3) is two stages deep, while a mux2 takes one stage.

| Depth | Cell must take | drawn (two-input / three-input) | wide | wide_drawn | two, per cell (per stage) |
|---|---|---|---|---|---|
| 11, required functions | 126 ps | 255 / 318 | 308 / 380 | 324 / 397 | 225 / 540 (225 / 270) |
| 8, XOR3 added | 173 ps | 255 / 318 | 308 / 380 | 324 / 397 | 225 / 540 |
| 7, every three-input function | 198 ps | 255 / 318 | 308 / 380 | 324 / 397 | 225 / 540 |

The measured figures are the worst arcs of tessera_mux2_1 and tessera_maj3_1 at tt and a fanout of one. No candidate reaches the kit at any depth. At depth 7 the widened body as drawn is 2.0 times too slow per cell and the two-stage body 2.7 times, so the three-input functions in one stage are worth more than the two-stage body's faster two-input cells.

## Equal swing and tt 125 °C

The tables above give the two-stage body a 0.30 V swing and the widened body 0.33 V, and they leave out tt at 125 °C, which sign-off runs and which is the worst corner for every candidate. At 0.33 V for all, with tt 125 °C added (four corners, three resistor corners, −10, 0 and +10 mV), every candidate holds the rule:

| Candidate | Worst swing (V) | Where | Worst droop (V) | Least margin (V) |
|---|---|---|---|---|
| wide_drawn | 0.2533 | tt 125 °C, res_bcs, −10 mV | 0.0375 | 0.1214 |
| two_33 (two stages, 0.33 V) | 0.2512 | tt 125 °C, res_bcs, −10 mV | 0.0358 | 0.1700 |
| two_rt_33 (two stages, 1 kΩ tails, 0.33 V) | 0.2576 | tt 125 °C, res_bcs, −10 mV | 0.0334 | 0.1272 |

At equal swing the two-stage body with 1 kΩ tails takes 155 ps for tessera_buf_1, 220 ps for tessera_mux2_1 and 525 ps for tessera_maj3_1 at tt and a fanout of one, against 228, 324 and 397 ps for the widened body as drawn.

## Recommendation

Take the widened three-level body, and keep the two-stage body with 1 kΩ tails as the fallback. At equal swing both hold the steering rule, so the choice rests on the other figures. The widened body keeps every three-input function in one stage (397 ps for maj3 against 525 ps), draws one tail current where the two-stage body draws two for a three-input function, and is 55 sites as drawn against an estimated 59 to 62. The two-stage body's two-input cells are about 32 % faster, which is what the row mux2_speed measures: 2.05 times sg13g2_mux2_1 for the widened body now, about 1.4 for the two-stage body. The plan's compact-floorplan factor (1.47 over 2.06) would bring the widened body to about 1.46 against the limit of 1.5, so the compact floorplan must reach 235 ps for tessera_mux2_1 at tt and a fanout of one, or the two-stage body is drawn instead. The price of the widened body is 22 % to 28 % more delay than the 46-site body (16 % to 24 % in the edited estimate), about 10 % more current from the 0.33 V swing, and 9 more sites.

## Bias scheme

Each VSS rail of Metal1 (0.44 µm) carries the tail current of the rows on both of its sides, one cell current per cell width. The kit's extraction file gives Metal1 110 mΩ/sq typical and 135 mΩ/sq at the high corner, 0.250 and 0.307 Ω/µm. The platform's power grid drops a Via1-to-TopVia1 stack on every rail under every TopMetal1 stripe (2.2 µm every 75.6 µm), and TopMetal2 stripes cross them at the same pitch. The budget for the VSS drop is 5 mV, the 10 mV error less the 5 mV allowed for ripple, since no bias cell exists yet. Figures for the wide body at 56 sites and 52 µA a cell:

| Case | Figure |
|---|---|
| rail without a strap, cells packed from the feed | 4 cells, 108 µm, within 5 mV |
| rail between two stacks, stack to the middle of the interval | 0.35 mV typical, 0.42 mV high |
| one stack (4 cuts on each of Via1 to Via4, one TopVia1), 146 µA | 11.2 Ω and 1.6 mV typical, 24.0 Ω and 3.5 mV high |
| grid of a uniformly loaded block fed from its ring, worst difference inside a square window (high) | 0.8 and 1.0 mV in 76 and 151 µm windows of a 300 µm block, 2.0, 3.2 and 4.1 mV in 76, 151 and 302 µm windows of a 600 µm block, 3.6, 6.2 and 9.5 mV in a 1000 µm block |
| row of 12 cells on a rail without a strap, ss 125 °C, res_bcs | 26.9 mV simulated at the far end against 27.6 mV by hand, and the tail current falls from 47.1 to 40.6 µA, 0.62 % per mV (0.91 % per mV on the drawn body, which has no tail resistor) |

The last row places an extracted tessera_buf_1 as the far cell once, which draws 40.57 µA against 40.57 µA for the lumped replica stack at the same place.

A bias cell must sit inside its group, in a row of tessera cells, so that its own stack carries the same current as its neighbours'. The drop then is the rail's 0.42 mV plus the grid across the group. In a block of dense MCML up to 600 µm across, one bias cell can serve a square of 302 µm (4.5 mV), which holds more than the 256 cells of the plan (256 cells of 56 sites cover a 228 µm square). In a dense block of 1 mm the group must shrink to a 76 µm square, 28 cells (4.0 mV). A bias cell among kit rows loses the stack's 3.5 mV and must serve only its own strap interval. Along a rail the distance is free while the stacks are in place, and 108 µm without them. For larger blocks, VBN referenced to the local VSS of each group is the scheme above with smaller groups. A reference current into a local mirror removes the VSS term entirely and is the way to keep groups of 256 in large blocks. More tail degeneration does not fit, because each further kΩ takes about 48 mV of tail margin, and the margin is 0.121 V at ss 125 °C, res_bcs, +10 mV.

## Hand comparisons

`check.py` compares each kind of figure at one point (drawn body, tt, res_typ, tessera_buf_1 at A = 1):

| Figure | Simulated | Hand or second reading | Ratio |
|---|---|---|---|
| load, regulated swing over replica current | 7426 Ω | 7511 Ω from 260 Ω/sq and the kit's head resistance | 0.99 |
| output currents, droop and low level over the load | 40.0 µA | 40.5 µA tail current | 0.99 |
| tail Vds | 0.5026 V | v(t) | 1.00 |
| tail Vdsat | 0.153 V | Vgs − Vth 0.106 V (moderate inversion) | 1.45 |
| buf delay, fanout one | 186 ps | 0.69 R C with 24.7 fF from the output's ac pole: 128 ps | 1.46 |
| rail drop, 12 cells | 26.9 mV | 27.6 mV by hand | 0.97 |

Two figures agree with the extracted runs in tessera-cml architecture (Universal body, and Speed and the capacitance budget): the drawn tessera_maj3_1 at ss 125 °C, res_wcs, 0 mV gives 0.2425 V against 0.242 V, and the drawn tessera_buf_1 at tt and a fanout of one takes 187 ps against 185 ps. The delay's hand figure is low because the ac pole sees neither the doubling of the Y to Y_N coupling nor the input ramp from the driving cell.

## Commands

Run from the repository root with `PYTHONPATH=$PWD:$PWD/build/pylib`. The study's default netlists are the extraction of the 46-site body, kept in `build/study/extracted_drawn`, and those of the widened body as drawn in `build/study/extracted_wide`. Each was made as below and copied there, because the layout has moved on.

```
PYTHONPATH=$PWD $PYTHON_EXE -m tessera.layout --out build/gds
signoff extract signoff/tessera.toml tessera_buf_1 tessera_mux2_1 tessera_maj3_1 tessera_ao21_1 tessera_latch_1
$PYTHON_EXE -m study.body.sweep --candidates drawn wide two two_rt --out build/study/sweep
$PYTHON_EXE -m study.body.sweep --candidates wide_drawn --out build/study/sweep_wide_drawn
$PYTHON_EXE -m study.body.sweep --candidates wide_drawn --out build/study/equal_wide_drawn    # now with tt_hot
$PYTHON_EXE -m study.body.sweep --candidates two_33 --out build/study/equal_two_33
$PYTHON_EXE -m study.body.sweep --candidates two_rt_33 --out build/study/equal_two_rt_33
$PYTHON_EXE -m study.body.delay --candidates two_rt_33 --corners tt --fanouts 1 --out build/study/delay_equal
$PYTHON_EXE -m study.body.sweep --candidates wide two_rt --errors -20 20 --out build/study/sweep20
$PYTHON_EXE -m study.body.sweep --corners ss_hot --resistors res_bcs --errors -10 --settle-ns 200 --out build/study/hold200
$PYTHON_EXE -m study.body.sweep --candidates wide two_rt drawn --corners ss_hot --resistors res_wcs res_bcs \
    --errors 0 --seeds $(seq 1 30) --out build/study/mismatch
$PYTHON_EXE -m study.body.sweep --candidates wide_drawn --corners ss_hot --resistors res_wcs res_bcs \
    --errors 0 --seeds $(seq 1 30) --out build/study/mismatch_wide_drawn
$PYTHON_EXE -m study.body.delay --candidates drawn wide two two_rt --out build/study/delay
$PYTHON_EXE -m study.body.delay --candidates wide_drawn --out build/study/delay_wide_drawn
$PYTHON_EXE -m study.body.width --drawn build/gds/tessera_mux2_1.gds
$PYTHON_EXE -m study.body.rail --candidate wide --sites 56 --current 52e-6 --cells 12 --out build/study/rail
$PYTHON_EXE -m study.body.rail --candidate drawn --sites 46 --current 52e-6 --cells 12 --out build/study/rail_drawn
$PYTHON_EXE -m study.body.check --candidate drawn
$PYTHON_EXE -m study.body.tables --mismatch build/study/mismatch/results.json --delay build/study/delay/results.json
$PYTHON_EXE -m pytest -v tests/test_study_netedit.py tests/test_study_sweep.py tests/test_study_rail.py
```

The sweep takes about 30 s a run (108 runs), the delays about 20 s a run (208 runs), three ngspice runs at a time.

## Limits of the study

- The edited candidates keep the wiring of the 4 µm layout. For the widened body the steering figures were close (as drawn, the same swing within 0.5 mV and a tail margin 2 mV lower with its 1.75 µm tail resistor), but the delays were 3 % to 5 % low, because the drawn layout's longer strips add wiring.
- The two-stage body is cut from the three-level tessera_mux2_1, so its wiring is longer than a drawn two-level stage would have, and the wiring that joins input columns of the two stages is not there. The unused stage of a one-stage function is left out.
- The replica and amplifier are ideal stand-ins for a bias cell that does not exist. The regulated swing is a fixed 0.30 V or 0.33 V at both supplies.
- In the mismatch runs each vector is a separate instance, which is harsher than one cell taken through every vector. The operating point and the latch transient draw separate samples of the replica.
- The delay bench uses the extraction's single set of capacitances at both corners, and ideal bias with no error.
- The stack cut counts are assumed, not read from a generated grid, and the grid model is a uniform block of MCML fed from its ring.
- Every run warns that the voltage across an rppd load and its body exceeds the model's vmax. The kit's resistor model prints it for each load, and the study does not act on it.
