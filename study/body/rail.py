# VSS rail and grid drop of a bias group

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy

from study.body import candidates as cands
from study.body import netedit, simulate
from study.body.sweep import SweepError

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
PDN = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "pdn.tcl"
SITE = 0.48
HEIGHT = 7.56

# Cuts per via level in one rail-to-stripe stack: four Via1 to Via4 cuts across the 0.44 um rail, one TopVia1
STACK_CUTS = {"via1": 4, "via2": 4, "via3": 4, "via4": 4, "via5": 1}

# Error budget (mV): 10 mV on the tail gates, of which the bias ripple may take its 5 mV limit
ERROR_BUDGET_MV = 10.0
RIPPLE_MV = 5.0


class RailError(ValueError):
    pass


def styled_lines(text):
    """Lines of a Magic tech file under the typical and the high extraction style, with that style."""
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("variants"):
            styles = stripped.split(None, 1)[1] if len(stripped.split()) > 1 else ""
            current = "typical" if styles.startswith("(),") else "high" if "(hrhc)" in styles else None
        elif current is not None:
            yield current, stripped


def sheet_resistances(path=TECH):
    """Metal and via resistance (ohm per square, ohm per cut) of the typical and high corners."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RailError(f"cannot read {path}: {error.strerror}") from None
    corners = {}
    for current, stripped in styled_lines(text):
        match = re.match(r"resist\s+\(allm(\d)\)/metal\d\s+(\d+)", stripped)
        if match:
            corners.setdefault(current, {})[f"metal{match.group(1)}"] = int(match.group(2)) / 1000
        match = re.match(r"contact\s+(via\d)\s+(\d+)", stripped)
        if match:
            corners.setdefault(current, {})[match.group(1)] = int(match.group(2)) / 1000
    for corner in ("typical", "high"):
        needed = {"metal1", "metal6", "metal7", *STACK_CUTS}
        missing = sorted(needed - set(corners.get(corner, {})))
        if missing:
            raise RailError(f"{path}: no {corner} resistance for {missing}")
    return corners


def power_straps(path=PDN):
    """Metal1 followpins and the top stripes of the platform's power grid."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RailError(f"cannot read {path}: {error.strerror}") from None
    straps = {}
    for match in re.finditer(r"add_pdn_stripe[^\n]*?-layer \{(\w+)\} -width \{([\d.]+)\} -pitch \{([\d.]+)\}", text):
        straps[match.group(1)] = {"width": float(match.group(2)), "pitch": float(match.group(3))}
    for layer in ("Metal1", "TopMetal1", "TopMetal2"):
        if layer not in straps:
            raise RailError(f"{path}: no {layer} stripe")
    return straps


def stack_resistance(corner):
    return sum(corner[via] / count for via, count in STACK_CUTS.items())


def rail_drop_open(current, width, ohm_per_um, cells):
    """Drop at the last of a row of cells fed from one end, each drawing current, at one cell per width."""
    if cells < 0:
        raise RailError(f"{cells} cells")
    return ohm_per_um * width * current * cells * (cells + 1) / 2


def largest_open_row(current, width, ohm_per_um, budget):
    cells = 0
    while rail_drop_open(current, width, ohm_per_um, cells + 1) <= budget:
        cells += 1
    return cells


def rail_drop_strapped(density, ohm_per_um, pitch):
    return density * ohm_per_um * pitch ** 2 / 8


def grid_drop(block_um, density_per_um2, straps, metal, window_um):
    """Worst VSS difference inside any window of a uniformly loaded block fed from its ring."""
    first, second = straps["TopMetal1"], straps["TopMetal2"]
    pitch = first["pitch"]
    count = max(2, int(round(block_um / pitch)) + 1)
    vertical = metal["metal6"] * pitch / first["width"]
    horizontal = metal["metal7"] * pitch / second["width"]
    inner = [(i, k) for i in range(1, count - 1) for k in range(1, count - 1)]
    index = {node: n for n, node in enumerate(inner)}
    size = len(inner)
    if size == 0:
        return 0.0
    matrix = numpy.zeros((size, size))
    load = numpy.full(size, density_per_um2 * pitch * pitch)
    for (i, k), n in index.items():
        for (di, dk), resistance in (((1, 0), horizontal), ((-1, 0), horizontal), ((0, 1), vertical), ((0, -1), vertical)):
            matrix[n, n] += 1 / resistance
            other = (i + di, k + dk)
            if other in index:
                matrix[n, index[other]] -= 1 / resistance
    volts = numpy.linalg.solve(matrix, load)
    grid = numpy.zeros((count, count))
    for (i, k), n in index.items():
        grid[i, k] = volts[n]
    span = max(1, int(window_um // pitch))
    worst = 0.0
    for i in range(count - span):
        for k in range(count - span):
            patch = grid[i:i + span + 1, k:k + span + 1]
            worst = max(worst, float(patch.max() - patch.min()))
    return worst


def row_deck(candidate, cells, ohm_per_cell, corner, resistors, real=None):
    """A row of lumped cells on a resistive VSS rail, fed at the bias end; one cell may be a real extracted one."""
    model_lines, vdd = simulate.header(corner, resistors)
    lines = [f"* VSS rail row {candidate.name} {cells} cells"] + model_lines
    lines += [f".include {Path(path).resolve()}" for path in real["files"]] if real else []
    lines.append(cands.replica(candidate))
    lines += [f"VDD vdd 0 {vdd}", "VFEED rail0 0 0", f"VHI hi 0 {vdd}", f"VLO lo 0 {vdd - 0.25:.4f}",
              f"XBIAS vdd rep vbn rail0 replica_{candidate.name}",
              f"VREF ref rail0 {vdd - candidate.swing:.4f}",
              f"BAMP vbn 0 v = v(rail0) + {vdd / 2} + {vdd / 2} * tanh(1000 * (v(rep) - v(ref)))"]
    control = [".control", "op", 'echo "FEED $&i(VFEED) $&v(vbn)"']
    for index in range(1, cells + 1):
        lines.append(f"RR{index} rail{index - 1} rail{index} {ohm_per_cell:.6g}")
        if real and index == cells:
            lines.append(f"XCELL{index} {real['nodes'].replace('VSSNODE', f'rail{index}')} {real['subckt']}")
            current = f"@n.xcell{index}.{real['tail']}.nsg13_lv_nmos[ids]"
            control.append(f'echo "CELL {index} $&v(rail{index}) $&{current}"')
        else:
            lines.append(f"XCELL{index} vdd out{index} vbn rail{index} replica_{candidate.name}")
            control.append(f'echo "CELL {index} $&v(rail{index}) $&@n.xcell{index}.xt0.nsg13_lv_nmos[ids]"')
    control.append('echo "DONE"')
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def read_row(output, cells, fingers):
    readings = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "CELL":
            if len(fields) != 4:
                raise SweepError(f"cannot read {line!r}")
            readings[int(fields[1])] = (float(fields[2]), float(fields[3]) * fingers)
    if sorted(readings) != list(range(1, cells + 1)):
        raise SweepError(f"row output has cells {sorted(readings)}, not 1 to {cells}")
    return readings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.body.rail")
    parser.add_argument("--candidate", default="wide", choices=list(cands.CANDIDATES))
    parser.add_argument("--sites", type=int, required=True, help="cell width in sites")
    parser.add_argument("--current", type=float, default=52e-6, help="tail current per cell (A), all stages")
    parser.add_argument("--cells", type=int, default=12, help="cells in the simulated row")
    parser.add_argument("--extracted", default="build/study/extracted_drawn")
    parser.add_argument("--out", default="build/study/rail")
    args = parser.parse_args(argv)

    candidate = cands.CANDIDATES[args.candidate]
    metals, straps = sheet_resistances(), power_straps()
    rail_width = straps["Metal1"]["width"]
    width = args.sites * SITE
    budget = (ERROR_BUDGET_MV - RIPPLE_MV) / 1000
    report = {"candidate": candidate.name, "width_um": width, "current": args.current, "budget_v": budget}

    # Hand figures at both metal corners
    for corner, metal in metals.items():
        ohm_per_um = metal["metal1"] / rail_width
        density = args.current / width
        pitch = straps["TopMetal1"]["pitch"]
        stack = stack_resistance(metal)
        figures = {
            "ohm_per_um": ohm_per_um,
            "open_row_cells": largest_open_row(args.current, width, ohm_per_um, budget),
            "strapped_rail_v": rail_drop_strapped(density, ohm_per_um, pitch),
            "stack_ohm": stack, "stack_v": stack * density * pitch,
        }
        figures["open_row_um"] = figures["open_row_cells"] * width
        area_density = args.current / (width * HEIGHT)
        for block in (150, 300, 600, 1000):
            for window in (75.6, 151.2, 302.4):
                if window < block:
                    figures[f"grid_{block}_{window:g}_v"] = grid_drop(block, area_density, straps, metal, window)
        report[corner] = figures
        print(f"rail: {corner}: {metal['metal1'] * 1000:.0f} mohm/sq, {ohm_per_um:.3f} ohm/um, "
              f"open row {figures['open_row_cells']} cells ({figures['open_row_um']:.0f} um), "
              f"strapped {figures['strapped_rail_v'] * 1e3:.2f} mV, stack {stack:.1f} ohm "
              f"{figures['stack_v'] * 1e3:.2f} mV", flush=True)

    # Simulate the open row with lumped cells, then with the last cell extracted
    ohm_per_um = metals["high"]["metal1"] / rail_width
    folder = Path(args.out)
    lumped = simulate.run(row_deck(candidate, args.cells, ohm_per_um * width, "ss_hot", "res_bcs"),
                          folder / "lumped", "row", expect=("DONE",))
    lumped_row = read_row(lumped, args.cells, cands.TAIL_FINGERS)

    netlist = cands.edit(netedit.read(Path(args.extracted) / "tessera_buf_1.spice"), candidate)
    netlist.name = f"buf_{candidate.name}"
    path = folder / f"{netlist.name}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.text())
    tails = cands.tail_names(netlist)
    real = {"files": [path], "subckt": netlist.name, "tail": tails[0],
            "nodes": f"hi lo y y_n vbn vdd VSSNODE"}
    if candidate.levels == 2:
        raise RailError("the row check places a three-level extracted cell")
    mixed = simulate.run(row_deck(candidate, args.cells, ohm_per_um * width, "ss_hot", "res_bcs", real),
                         folder / "extracted", "row", expect=("DONE",))
    mixed_row = read_row(mixed, args.cells, len(tails))

    far, current = lumped_row[args.cells]
    mean = sum(value for _, value in lumped_row.values()) / args.cells
    hand = rail_drop_open(mean, width, ohm_per_um, args.cells)
    report["row"] = {"cells": args.cells, "far_v": far, "hand_v": hand, "near_current": lumped_row[1][1],
                     "far_current": current, "extracted_far_v": mixed_row[args.cells][0],
                     "extracted_current": mixed_row[args.cells][1]}
    print(f"rail: row of {args.cells}: far end {far * 1e3:.2f} mV simulated, {hand * 1e3:.2f} mV by hand; "
          f"current {lumped_row[1][1] * 1e6:.1f} uA near, {current * 1e6:.1f} uA far; "
          f"extracted last cell {mixed_row[args.cells][1] * 1e6:.1f} uA at {mixed_row[args.cells][0] * 1e3:.2f} mV",
          flush=True)
    (folder / "rail.json").write_text(json.dumps(report, indent=1))
    print(f"rail: wrote {folder / 'rail.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
