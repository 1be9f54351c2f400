# Pin-access probe

The probe is a small block that OpenROAD-flow-scripts places and routes on the kit platform (ihp-sg13g2), so that you can time the router's pin access on the tessera cells before and after a change of the body's pin shapes. It holds 8 tessera_buf_1, 8 tessera_mux2_1, two sg13g2_inv_1 and two sg13g2_dfrbpq_1. Every MCML input pair of every tessera cell is driven from its own pair of block ports, every output pair goes to a pair of block ports, and the VBN pins of all 16 tessera cells share the port `vbn`. The kit cells form a two-stage shift register on `clk`, `rst_n`, `d` and `q`, so the block has a clock.

| File | Contents |
|---|---|
| `probe.v` | structural netlist, read by ORFS through `SYNTH_NETLIST_FILES` |
| `probe.sdc` | 5 ns clock on `clk`, delays on the kit ports |
| `config.mk` | ORFS design configuration |
| `post_pdn.tcl` | `POST_PDN_TCL` hook, which runs `cut_rows.tcl` and then `dont_touch.tcl` |
| `cut_rows.tcl` | removes from every tessera_site row the sites under each TopMetal1 stripe, with a 0.48 µm halo on either side |
| `dont_touch.tcl` | marks every tessera instance and its signal nets dont_touch, and fails if a tessera supply pin is not on a supply net |
| `probe_liberty.py` | writes the probe's Liberty |
| `report.py` | reads the logs of a run and prints the figures |

## Floorplan

The core is 150.24 µm by 75.6 µm (20 kit rows, so 10 double rows of tessera_site) inside a die of 190.56 µm by 120.96 µm. The platform's grid puts four TopMetal1 stripes across the core. The row cut leaves three segments of 71 sites in each tessera row that can hold a cell of the present 55-site body, 30 places for the 16 cells. Kit cells may sit under the stripes as usual.

The row cut is the one that the tessera-cml architecture prescribes (section Rows, power grid and the router). The platform's `pdn.tcl` drops a Via1-to-TopVia1 stack on every rail under every TopMetal1 stripe, and neither the placer nor the router treats it as an obstacle, so a tessera cell under a stripe would get its Metal2 and Metal3 shorted to a supply. The hook prints the number of stripes it found, the rows it cut and the sites it removed into `2_4_floorplan_pdn.log`, and it fails if it finds no stripe.

The dont_touch marks are set after the grid, not before the floorplan, because `global_connect` skips every pin of a dont_touch instance (warning ODB-0383) and would leave VDD and VSS of the tessera cells on no net. SKIP_PIN_SWAP, SKIP_GATE_CLONING and DONT_BUFFER_PORTS are set, and the detailed router's seed is fixed (OR_SEED = 1).

## Probe Liberty

ORFS needs a Liberty view of every cell. The probe writes `tessera_probe.lib` into the run folder at the start of each run, from the pins and directions of the cell table (`tessera/cells.py`) and the SIZE of each macro in the LEF that the run uses. It has no timing, power or capacitance, and every cell in it is dont_use. It is not a view of the library, and it is not committed. Because the tessera cells have no arcs, no timing path passes through them, and the optimiser steps of the flow leave them alone.

## Running the probe

From the project root, run:

```
make -C study/pin_access NAME=before
```

NAME names the run folder `build/pin_access/NAME`, which is deleted and made again at the start of the run. The run then does the following:

1. It copies `lef/tessera_cml.lef`, `lef/tessera_site.lef` and the GDS of the two tessera masters from `build/gds/` into `inputs/`, so that a rebuild of the layout during the run does not change its inputs. Beside them it records where they came from (`sources`), their checksums, the commit and the `git status` of `lef`, `tessera` and `tech`.
2. It writes the probe Liberty into `inputs/`.
3. It runs the ORFS Makefile (`$FLOW_HOME`, default `/opt/orfs/flow`) once, with the targets `finish drc`, `NUM_CORES=2` and `WORK_HOME` set to the run folder. ORFS copies the netlist with `cp -p`, which keeps the netlist's older time stamp, so a second ORFS invocation on the same folder would start the flow again from synthesis.
4. It writes the elapsed seconds of steps 1 to 3 into `run_seconds`, and the load average at the start and the end into `load_start` and `load_end`.
5. It runs `report.py` on the run folder and writes its output into `report.txt`.

The GDS must be built first (`make gds lef` in the project root), from the same tree as the LEF. Pin access and routing read the LEF alone, but the DRC deck runs on the merged GDS, so a GDS that does not match the LEF makes the DRC markers meaningless. To probe a layout whose LEF is not committed yet, point the probe at the built one:

```
make -C study/pin_access NAME=after CELL_LEF=build/lef/tessera_cml.lef
```

A run of the present body takes 20 to 25 minutes on two cores, of which all but about two minutes are pin access.

## What it measures

ORFS runs OpenROAD's `pin_access` just before `global_route`, and `detailed_route` runs pin access again at its start. `report.py` reads the following lines of the run folder, and fails on a missing file, a missing line or a line it cannot parse.

| File | Lines |
|---|---|
| `logs/ihp-sg13g2/pin_access/base/5_1_grt.log` and `5_2_route.log` | each `[INFO DRT-0165] Start pin access.`, the lines `#unique  instances` and `#stdCellPinNoAp` that follow it, the closing `[INFO DRT-0166] Complete pin access.`, and the `[INFO DRT-0267] cpu time = H:MM:SS, elapsed time = H:MM:SS` line that must come next |
| `logs/ihp-sg13g2/pin_access/base/5_2_route.log` | the last `[INFO DRT-0199] Number of violations = N.` before the last `[INFO DRT-0198] Complete detail routing.` |
| `reports/ihp-sg13g2/pin_access/base/6_drc.lyrdb` | every marker (`item`) of the platform's KLayout DRC deck (`sg13g2_minimal.lydrc`), written by the ORFS target `drc`, counted by rule |
| `run_seconds` | the elapsed seconds of the whole run |
| `inputs/sources`, `inputs/commit`, `inputs/changes` | the LEF and GDS folder that the run copied, the commit of the tree and its uncommitted changes in `lef`, `tessera` and `tech` |

Where a log holds more than one pin-access run, each is printed and their times are added. The cpu time is the sum over both threads, so it depends less on the load of the machine than the elapsed time does. To print the figures of an earlier run again, run `$PYTHON_EXE study/pin_access/report.py build/pin_access/NAME`.

## Measurements

Times are in seconds, elapsed and then cpu. Violations are those that the detailed router reports after its last iteration, markers those of the platform's DRC deck. Each figure comes from `report.txt` of the run made by the command in its row.

| Run | Layout | Global routing pin access | Detailed routing pin access | Unique instances | Violations | DRC markers | Whole run | Load average at start and end | Command |
|---|---|---|---|---|---|---|---|---|---|
| before | `lef/tessera_cml.lef` of commit 0e095c7, 55-site body with full-height Metal2 columns | 691, 1026 | 683, 1017 | 20 | 0 | 14 | 1519 | 1.86, 8.82 | `make -C study/pin_access NAME=before` |
| before, repeated | the same LEF, taken from the commit with `git show HEAD:lef/tessera_cml.lef > build/pin_access/scratch/head_tessera_cml.lef` | 533, 975 | 538, 968 | 20 | 0 | 14 | 1188 | 4.41, 3.13 | `make -C study/pin_access NAME=before_repeat CELL_LEF=build/pin_access/scratch/head_tessera_cml.lef` |
| after, exact Metal1 | the compact body (39 sites, 1.44 µm pins, the rest of each column OBS) with every Metal1 shape written as OBS | 204, 320 | 190, 315 | 20 | 0 | 14 | 583 | 7.47, 7.85 | `make -C study/pin_access NAME=after CELL_LEF=<tree>/lef/tessera_cml.lef GDS_DIR=<tree>/build/gds` on a work tree of the compact body |
| after | the compact body as committed, Metal1 obstructed as a whole between the rails | 55, 98 | 51, 91 | 20 | 0 | 14 | 216 | 2.98, 4.36 | `make -C study/pin_access NAME=after_final` |

The compact body cut pin access to about a twelfth in elapsed time and a tenth in cpu time. Most of the gain came from writing Metal1 as one obstruction between the rails, which took the compact body from 204 s to 55 s in global routing. A one-off run of `pin_access` with the tessera instances removed gave the kit cells about 5 s elapsed and 6 s cpu, so the two tessera masters take about 25 s elapsed (46 s cpu) each in each of global and detailed routing, against the 20 s a master that was aimed at.

The two before runs wrote the same placement and routing into `6_final.def`, and the cpu times of pin access agree within 5 %. The 14 markers of each before run are the global density and 800 µm coverage rules of Activ, Metal1 to Metal5, TopMetal1 and TopMetal2, one each, because the probe inserts no fill. No other rule has a marker. The router scans 23 instances, the 16 tessera cells and 7 kit cells (the two inverters, the two flip-flops and three sg13g2_buf_8 that clock tree synthesis adds), and finds 20 of them unique, so at least 13 tessera instances each get their own search for access points.

## What the probe does not show

- OpenROAD gives one pin-access time for all unique instances together, so the logs do not separate the tessera masters from the kit cells. The kit cells are few and small, so most of the time is likely the tessera cells', but the logs do not prove it.
- The elapsed times depend on the other work on the machine, which is shared. Compare cpu times between runs, and read the load averages of each run beside them.
- It does not look for shorts between a supply and a cell net. The router does not see the grid's via stacks as obstacles, so a clean route proves nothing about them. Block LVS is the check that does, and it is part of sign-off's routed check.
- It times two masters only, in the orientations that the placer chose (R0 and MX here), and one placement. Another placement gives other offsets to the routing tracks and so another count of unique instances.
- The probe Liberty carries no timing, so the block's timing reports mean nothing.
