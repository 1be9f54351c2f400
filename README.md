# tessera-cml

tessera-cml is a library of differential MOS current-mode logic (MCML) cells for IHP SG13G2. The cells are two kit rows high (7.56 µm) and sit in the same rows as sg13g2_stdcell, with VSS rails at their top and bottom edges and VDD in the middle. Every logic cell is the same fixed transistor layout, the universal body, and takes its function from its Via1 pattern alone, as in the paper Via-programmable MCML universal logic cells for structured ASICs (section II). A bias cell sets the tail current of every cell through one bias net, VBN, which runs through each cell as two full-width Metal3 bars mirrored about the VDD rail, so abutted cells join their bias bars without routing.

The universal body is a three-level NMOS current-switching tree on one tail device, under two linear rppd load resistors. Any function of three inputs is the Shannon expansion Y = C ? (B ? f11(A) : f10(A)) : (B ? f01(A) : f00(A)), with C on the bottom level, B on the middle level and each f taken by one top pair as 0, 1, a top input or its complement. Y_N is the complement at no cost. The Via1 sites of a cell are derived from its truth table by `tessera/programs.py` and are never typed by hand.

| Part | Size |
|---|---|
| Top and middle devices (12, sg13_lv_nmos) | 6 µm / 0.13 µm |
| Bottom devices (2, sg13_lv_nmos) | 4 µm / 0.13 µm |
| Tail device (gate on VBN) | 8 µm / 0.5 µm, two fingers |
| Tail resistor, tail source to VSS | one rppd segment of 0.5 µm by 1.75 µm, about 1 kΩ |
| Loads | three rppd segments of 0.5 µm by 4.6 µm in series for each output, about 7.4 kΩ |
| Regulated swing | 0.304 V at tt and 25 °C, 0.304 V to 0.340 V over the sign-off corners from −40 °C to 125 °C, set by tessera_bias_1 (bias bench on the extracted cell) |
| Cell | 39 sites of `tessera_site`, 18.72 µm by 7.56 µm (141.52 µm², the figure area_um2 of sign-off) |

The sizes hold the steering rule: with every input at the least stated swing (0.25 V) and the tail gates 10 mV off either way, the differential swing |Y − Y_N| of every vector of every programmed cell is at least 0.25 V and the higher output is within 0.05 V of VDD, at tt and ss from −40 °C to 125 °C. The wider top and middle pairs lift the swing floor of the vectors in which a lower level decides, and the tail resistor takes about a third off the tail current's sensitivity to an error on VBN or VSS. It was chosen over two cascaded two-level stages because it keeps every three-input function in one stage at one tail current, and the two-stage body stays the fallback if the compact body misses the speed row (`doc/design_review.rst`, rows C1 to C11).

## Cells

Every cell, its function and its pins are listed once in the cell table `tessera/cells.py`. The layout builder, the Makefile, the schematic and LEF writers read it, and `tests/test_cells.py` holds the sign-off configuration and this table to it.

| Cell | Function | Status |
|---|---|---|
| tessera_bias_1 | VBN, the replica bias of tail and load | drawn from its schematic, 1111 sites (533.28 µm) |
| tessera_buf_1 | Y = A | drawn on the universal body |
| tessera_mux2_1 | Y = S ? A1 : A0 | drawn on the universal body |
| tessera_and2_1 | Y = A & B | drawn on the universal body |
| tessera_xor2_1 | Y = A ^ B | drawn on the universal body |
| tessera_maj3_1 | Y = AB + AC + BC | drawn on the universal body |
| tessera_ao21_1 | Y = A1 A2 + B1 | drawn on the universal body |
| tessera_latch_1 | Q follows D while GATE is high | drawn on the universal body, without its sequential arcs |
| tessera_dff_1 | Q takes D at the rising edge of CLK | not drawn yet |
| tessera_dffr_1 | as tessera_dff_1, RESET high clears Q at once | not drawn yet |
| tessera_tocml_1 | CMOS A to MCML Y | not drawn yet |
| tessera_tocmos_1 | MCML A to CMOS Y | not drawn yet |

Each MCML pin X has its complement X_N, except the CMOS pins of the converters. Every drawn cell passes drc, abutment, lvs, pex, lef and original in sign-off. No logic cell has Liberty or a Verilog model yet, so none is signed off for logic or timing, and everything still missing is listed in `signoff/pending`. tessera_bias_1 has no logic, so its Verilog model declares VBN alone and its bias bench stands in for logic and arcs. The figure CELL.area_um2 of `signoff run signoff/tessera.toml` is the area inside prBoundary, and the row body_area measures the bounding box. Every cell port is a Metal2 column, except VBN (Metal3 bars), VDD and VSS (Metal1 rails).

## Programming

Metal2 programming columns at the site pitch run over the device stacks. Each gate of the tree has a Metal1 stub that runs from its poly pad back across the Activ under every column of its level, and one Via1 at one crossing sets the gate's net.

| Level | Gates | Columns it can take |
|---|---|---|
| bottom | bot.0, bot.1 | BOT, BOT_N, HI, LO |
| middle | mid0.0, mid0.1, mid1.0, mid1.1 | MID, MID_N, HI, LO |
| top | top0 to top3, each pos and neg | TOP0, TOP0_N, TOP1, TOP1_N, Y, Y_N, HI, LO |

HI is tied to the VDD rail (device on) and LO to both VSS rails (device off). A level that a function does not use is tied so that the current takes branch 0, and pairs that no current can reach have both gates on LO. A column that no port uses is tied by one Via1, a top-level column to the VDD rail and a lower-level half column to the VSS rail at its own end, so no metal floats. Port names are text labels on the columns. The pin markers are the same on every column of every cell, so two programmed cells differ in Via1 alone, which `tests/test_xor.py` checks on every pair.

The floorplan has two device columns that face each other with their contacted ends. The lower-level column holds the two middle pairs in the lower half and, in the upper half, the bottom pair with the two tail fingers between its gates, the tail's poly bar and VBN drop on the pad side, and the upright tail resistor beside it. The top-level column holds the four devices that drain Y in the lower half and the four that drain Y_N in the upper half, so the two gates of a top pair sit in different halves. Every source and drain strip is contacted only at the end that faces the other column, where Metal2 verticals join the strips of both halves. The middle-to-top strips of the lower half sit at the same heights in both columns and are joined straight across in Metal1. Each output leaves its drains along the band between its two islands, in Metal1 under the columns, to its load. The six load segments stand at the right edge.

| Columns over | Lower half | Upper half |
|---|---|---|
| lower-level devices | MID, HI, MID_N, LO | BOT, HI, BOT_N, LO |
| top-level devices | TOP0, TOP1, Y, HI, TOP0_N, TOP1_N, Y_N, LO | the same columns, full height |

The lower-level columns MID and BOT share one x position and are split at the VDD rail, as are MID_N and BOT_N. Each pin shape is 1.44 µm of its column (three Metal3 pitches), centred on the VDD rail for a full-height column and at the rail end of a split one, and the rest of the column is an obstruction in the LEF, so that the router has two or three access points for each pin. The LEF obstructs Metal1 as a whole between the rails, because the exact shapes made the router's pin access about four times slower (`study/pin_access/README.md`). No n+ Activ lies within 0.55 µm of the left edge, where a kit neighbour's NWell reaches 0.24 µm into the cell, and the load implants keep 0.38 µm from the right edge. All figures of the frame are in `tech/template.toml`, and every spacing, width and enclosure that the layout scripts use is in `tech/rules.toml` under the kit deck's rule names.

## Bias cell

tessera_bias_1 drives VBN for up to 256 unit cells. A replica of the body's stack (one load, one on device per level with its gate at VDD, the tail and the tail resistor) sits under an amplifier that drives VBN until the replica's low output lies the regulated swing below VDD. The swing reference is a current through an rppd resistor, set by a gate-source voltage and a weak-inversion gate-source difference over rppd resistors of the same width, so the resistor corner cancels to within about 2 %. The CTAT part of the current flows through the swing resistor without a mirror, which keeps the reference's mismatch to about 3 mV sigma. The current is the larger of the sum of both terms and a PTAT copy, because the body needs the most swing at 125 °C and typical process. The amplifier takes its bias from a resistor, a start-up circuit lifts the PTAT loop from 0 V, a boost adds amplifier current until VBN is up, and an NMOS capacitor with a series resistor decouples VBN. The circuit, its device table and its figures over every corner are in `study/bias/README.md`.

The layout is drawn from `cdl/tessera_bias_1.cdl` by `tessera/layout/analog.py`, which places every device in an x range of its own. NMOS hang from the VSS rail and PMOS from the VDD rail, in an NWell with its n-tap under the rail. Every finger of the schematic is split alike wherever it is drawn, so that the devices of a mirror match. NMOS fingers wider than 2 µm lie flat, with their gates along x as in the body, so that the replica's devices have the body's own geometry. Resistors are straight rppd or rhigh segments, and a chain of resistors in series is drawn as one chain of segments, which sign-off merges as it merges the schematic's. Every pin reaches a Metal3 track or a rail through a Metal2 vertical of its own, and VBN reaches both bars, which a Metal2 strap joins. The cell is wide, 1111 sites, because every device has its own columns in the lower half, the start-up devices are 10 µm to 20 µm long and the reference's devices are sized for matching. It is too wide to place under the planned row cut, which is open (design review, row B2).

## Set-up and use

You need a machine with the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Magic, Netgen, KLayout, ngspice and Python 3.11 or newer. The project also needs the machine's `signoff` command, which is its sign-off and cannot be installed from a package registry. Only a run that ends with SIGNOFF PASS is signed off. With SIGNOFF OPEN, each failure is listed in `signoff/pending`.

```
make        # set-up, then every view into build/
make test   # unit tests, floating-metal check, pending list, then signoff run signoff/tessera.toml
```

Both commands install what is missing first. Debian packages are installed as root. Python packages go into the project environment `build/venv`, which is made with `--system-site-packages`, so it still sees the system's klayout module, and nothing is written into the system Python. Set `BASE_PYTHON` to choose the Python it is made from (default `python3`). CI runs `.ci/run`, which calls `make test` and prints the time of each stage. The last line of `make test` is the verdict of sign-off.

| View | File | Made by |
|---|---|---|
| Schematic | `cdl/tessera_*.cdl` | `python3 -m tessera.schematic` from the programs and device sizes, for the programmed cells, committed; written by hand for the others |
| Layout | `build/gds/tessera_*.gds` | `python3 -m tessera.layout` (klayout.db, no PCells), not committed |
| Abstract | `lef/tessera_cml.lef` | `python3 -m tessera.lef` from the GDS, pin directions from the cell table, committed |
| Site | `lef/tessera_site.lef` | written once |
| Verilog model | `verilog/tessera_cml.v` | `python3 -m tessera.verilog` from the cell table, committed; it holds tessera_bias_1 alone until the logic cells are characterised |

Sign-off compares the committed LEF, Verilog and generated schematics with the ones just built, so run `make refresh` and commit them whenever the layout or a program changes.

## Tests

`make unit` runs pytest on the rule table (every value against the kit's `sg13g2_tech_default.json` and every layer against the kit's layer table), the cell table against `signoff/tessera.toml` and this README, the programs (each derived program evaluated on every input vector by a switch-level model of the tree), the reach of every gate to every column of its level on the bare body (one Via1 on its own stub and column, enclosed, with no fixed Via1 near), the layout of an analog cell from its schematic (`tests/test_analog.py`, on a small cell in `tests/cases/analog`), the LEF writer, the layer comparison and the floating-metal check.

`make floating` runs the floating-metal check on every drawn cell. It joins Activ, GatPoly and the metals through Cont, Via1 and Via2 with klayout.db, and refuses a cell in which any net with Metal1 or Metal2 reaches neither a device terminal (diffusion or poly) nor a labelled rail or port.

The planted faults are patches in `tests/faults/`, each applied to a copy.

| Patch | What it plants | Caught by |
|---|---|---|
| `mux2_via_dropped.patch` | tessera_mux2_1 loses the Via1 of its select gate mid0.1 | lvs in sign-off |
| `vbn_short_vdd.patch` | a Metal3, Via2 and Via1 stack joins the upper VBN bar of tessera_buf_1 to the VDD rail | lvs in sign-off |
| `buf_tie_dropped.patch` | tessera_buf_1 loses the tie via of its unused MID half column | the floating-metal check, in sign-off and in pytest |
| `mux2_tie_dropped.patch` | tessera_mux2_1 loses the tie via of its unused BOT_N half column | the floating-metal check, in sign-off and in pytest |
| `xor_extra_metal.patch` | the program of tessera_mux2_1 draws one more Metal1 box | the layer comparison in pytest |

## Benches

The specification rows are measured by `signoff run` on the netlists that `signoff extract` writes, with the benches in `benches/`. The steering, headroom, edges and toggle benches take VBN from the extracted tessera_bias_1 on a supply of its own, the first two with the error vbn_error_mv between its VBN and the tail gates. The speed bench keeps a replica stand-in, so that tessera_mux2_1 is timed at exactly 0.33 V: an extracted tessera_buf_1 with every level on, whose VBN an ideal amplifier drives until its low output sits 0.33 V under VDD.

| Bench | Rows | What it does |
|---|---|---|
| `steering.sp` (from `make_steering.py`), figures by `steering.py` | worst_vector_swing, swing_mismatch, high_level, tail_headroom | solves every legal vector of every programmed cell and the latch's hold vectors, with inputs at VDD and VDD − 0.25 V and the tail gates off by vbn_error_mv |
| `bias.sp` (from `make_bias.py`), figures by `bias.py` | tail_current, regulated_swing, start_up, bias_phase_margin, bias_ripple | runs tessera_bias_1 with one unit cell and with 256 unit cells (one instance at m = 256) behind VBN wiring: the operating point, the loop gain cut at VBN, the start-up from a 1 µs VDD ramp and the ripple of 256 cells switching together from ideal 0.33 V ramps of 100 ps, which reads below the ripple of cells driven by tessera cells (on the pending list) |
| `edges.sp` (from `make_edges.py`), figures by `edges.py` | edge_symmetry | drives tessera_buf_1 with complementary ramps of 20 ps, 80 ps and 250 ps at fanouts of one and four, and compares each output's crossing of its own mid-swing with the differential zero crossing, as a share of the delay |
| `toggle.sp` (from `make_toggle.py`), figures by `toggle.py` | toggle_rate, toggle_rate_goal | drives tessera_buf_1 at a fanout of one through two tessera_buf_1 from a complementary square wave, whose frequency is the toggle rate; after 8 cycles to settle it finds the highest rate at which the least swing \|Y − Y_N\| over 8 cycles is still 0.25 V, over a fixed sweep from 0.5 GHz to 6 GHz and a bisection to 2 % |
| `speed.sp` (from `make_speed.py`), figures by `speed.py` | mux2_speed, mux2_speed_goal | times every arc of tessera_mux2_1 and of sg13g2_mux2_1 in one deck, each cell driving copies of itself |

Besides the corners of the specification, sign-off runs tt_rlow and ss_rlow, the same corners with the kit's low-resistance rppd corner. `benches/capacitance.py` writes `doc/capacitance.rst`, the capacitance of every signal net of tessera_mux2_1 by part. The comparison of the body candidates on extracted netlists, with the bias scheme and its group size, is in `study/body/README.md`. `study/strip/README.md` simulates a top device whose strips are contacted at one end, as the compact floorplan draws them, and `study/pin_access/README.md` measures the router's pin access on a small block with the kit's flow.

The design review findings and the covering test of each are in `doc/design_review.rst`.
