# tessera-cml

tessera-cml is a library of differential MOS current-mode logic (MCML) cells for IHP SG13G2. The cells are two kit rows high (7.56 µm) and sit in the same rows as sg13g2_stdcell, with VSS rails at their top and bottom edges and VDD in the middle. Every logic cell is the same fixed transistor layout, the universal body, and takes its function from its Via1 pattern alone, as in the paper Via-programmable MCML universal logic cells for structured ASICs (section II). A bias cell sets the tail current of every cell through one bias net, VBN, which runs through each cell as two full-width Metal3 bars mirrored about the VDD rail, so abutted cells join their bias bars without routing.

The universal body is a three-level NMOS current-switching tree on one tail device, under two linear rppd load resistors. Any function of three inputs is the Shannon expansion Y = C ? (B ? f11(A) : f10(A)) : (B ? f01(A) : f00(A)), with C on the bottom level, B on the middle level and each f taken by one top pair as 0, 1, a top input or its complement. Y_N is the complement at no cost. The Via1 sites of a cell are derived from its truth table by `tessera/programs.py` and are never typed by hand.

| Part | Size |
|---|---|
| Tree devices (14, sg13_lv_nmos) | 4 µm / 0.13 µm |
| Tail device (gate on VBN) | 8 µm / 0.5 µm, two fingers |
| Loads | three rppd segments of 0.5 µm by 4.6 µm in series for each output |
| Cell | 46 sites of `tessera_site`, 22.08 µm by 7.56 µm, 166.92 µm² |

## Cells

| Cell | Function | Status |
|---|---|---|
| tessera_buf_1 | Y = A | drawn; passes drc, abutment, lvs, pex, lef and original |
| tessera_mux2_1 | Y = S ? A1 : A0 | drawn; passes drc, abutment, lvs, pex, lef and original |
| tessera_bias_1, tessera_and2_1, tessera_xor2_1, tessera_maj3_1, tessera_ao21_1, tessera_latch_1, tessera_dff_1, tessera_dffr_1, tessera_tocml_1, tessera_tocmos_1 | see the plan | not built yet, listed in `signoff/pending` |

The cell area is the figure of `signoff run signoff/tessera.toml` (tessera_buf_1.area_um2). Every cell port is a Metal2 column, except VBN (Metal3 bars), VDD and VSS (Metal1 rails).

## Programming

The layout holds two programming channels of Metal2 columns at the site pitch. Each gate of the tree has a Metal1 stub that crosses every column of its level, and one Via1 at one crossing sets the gate's net.

| Level | Gates | Columns it can take |
|---|---|---|
| bottom | bot.0, bot.1 | BOT, BOT_N, HI, LO |
| middle | mid0.0, mid0.1, mid1.0, mid1.1 | MID, MID_N, HI, LO |
| top | top0 to top3, each pos and neg | TOP0, TOP0_N, TOP1, TOP1_N, Y, Y_N, HI, LO |

HI is tied to the VDD rail (device on) and LO to both VSS rails (device off). A level that a function does not use is tied so that the current takes branch 0, and pairs that no current can reach have both gates on LO. A column that no port uses is tied to the VDD rail by one Via1, so no metal floats. Port names are text labels on the columns. The pin markers are the same on every column of every cell, so two programmed cells differ in Via1 alone, which `tests/test_xor.py` checks on every pair.

The floorplan from left to right is the lower-level channel (six columns), the bottom and middle pairs with the tail, the top pairs, the top-level channel (eight columns) and the load resistors. No device diffusion lies near the side edges, where a kit neighbour's NWell and pSD reach into the cell; only the substrate tap strips under the VSS rails run the full width, as in the kit's cells. All figures of the frame are in `tech/template.toml`, and every spacing, width and enclosure that the layout scripts use is in `tech/rules.toml` under the kit deck's rule names.

## Set-up and use

You need a machine with the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Magic, Netgen, KLayout, ngspice and Python 3.11 or newer. The project's sign-off is the machine's `signoff` command, which cannot be installed from a package registry. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make        # set-up, then every view into build/
make test   # unit tests, then signoff run signoff/tessera.toml
```

Both commands install what is missing first (Debian packages as root, Python packages with pip). CI runs `.ci/run`, which calls `make test`, prints the time of each stage and ends with the pending list.

| View | File | Made by |
|---|---|---|
| Schematic | `cdl/tessera_*.cdl` | written from the circuit, never from the layout |
| Layout | `build/gds/tessera_*.gds` | `python3 -m tessera.layout` (klayout.db, no PCells), not committed |
| Abstract | `lef/tessera_cml.lef` | `python3 -m tessera.lef` from the GDS, committed; `make refresh` copies the built one over it |
| Site | `lef/tessera_site.lef` | written once |

Sign-off compares the committed LEF with the one just built, so run `make refresh` and commit the LEF whenever the layout changes.

## Tests

`make unit` runs pytest on the rule table (every value against the kit's `sg13g2_tech_default.json` and every layer against the kit's layer table), the programs (each derived program evaluated on every input vector by a switch-level model of the tree), the LEF writer and the layer comparison. The planted faults are patches in `tests/faults/`. `mux2_via_dropped.patch` drops one programming via from tessera_mux2_1 and must fail lvs in sign-off, and `xor_extra_metal.patch` must fail the layer comparison.

The design review findings and the covering test of each are in `doc/design_review.rst`.
