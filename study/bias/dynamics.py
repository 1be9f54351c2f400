# Bias bench over every corner of the study

import argparse
import importlib.util
import itertools
import json
import sys

from study.bias import simulate

spec = importlib.util.spec_from_file_location("bias", simulate.ROOT / "benches" / "bias.py")
bias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias)

DECK = simulate.ROOT / "benches" / "bias.sp"
LOADS = (1, 256)
BUFFER = {"schematic": None, "extracted": simulate.ROOT / "build" / "extracted" / "tessera_buf_1.spice"}


def deck(process, resistors, temp, cells, buffer="schematic"):
    lines = [f"* bias bench at {process} {resistors} {temp} C, {cells} cells",
             *simulate.header(process, resistors, temp),
             f".param vdd={simulate.PROCESSES[process]}"]
    if BUFFER[buffer] is None:
        lines.append(simulate.cells("tessera_bias_1", "tessera_buf_1"))
    else:
        if not BUFFER[buffer].exists():
            raise simulate.SimulationError(f"no {BUFFER[buffer]}; run signoff extract first")
        lines += [simulate.cells("tessera_bias_1"), BUFFER[buffer].read_text()]

    # Put the load after the deck's own default, as sign-off does
    body = DECK.read_text().splitlines()[1:]
    end = body.index(".end")
    return "\n".join(lines + body[:end] + [f".param cells={cells}", ".end"]) + "\n"


def corner(process, resistors, temp, cells, buffer="schematic"):
    tag = f"{process}_{resistors}_{temp}_{cells}_{buffer}"
    print(f"dynamics: {tag}", flush=True)
    folder = simulate.RUNS / "dynamics" / tag
    output = simulate.run(deck(process, resistors, temp, cells, buffer), folder, expect=("bias bench done",))
    found = simulate.figures(output)
    for name in ("tail_ua", "swing_v"):
        if name not in found:
            raise simulate.SimulationError(f"{tag}: no {name} line")
    found.update(bias.figures(folder))
    return {"process": process, "resistors": resistors, "temp": temp, "cells": cells, "buffer": buffer, **found}


def table(results):
    rows = ["| Corner | Resistors | Temperature (°C) | Tail current (µA) | Swing (V) | Start-up (µs) "
            "| Phase margin, 1 cell (deg) | Phase margin, 256 cells (deg) | Ripple (mV) |",
            "|---|---|---|---|---|---|---|---|---|"]
    keyed = {(item["process"], item["resistors"], item["temp"], item["cells"]): item for item in results}
    for process, resistors, temp in itertools.product(simulate.PROCESSES, simulate.RESISTORS, simulate.TEMPERATURES):
        one, many = keyed[(process, resistors, temp, 1)], keyed[(process, resistors, temp, 256)]
        rows.append(f"| {process} | {resistors} | {temp} | {one['tail_ua']:.1f} | {one['swing_v']:.4f} "
                    f"| {one['start_us']:.2f} | {one['phase_margin_deg']:.1f} | {many['phase_margin_deg']:.1f} "
                    f"| {one['vbn_ripple_mv']:.2f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.bias.dynamics")
    parser.add_argument("--buffer", choices=sorted(BUFFER), default="schematic",
                        help="netlist of tessera_buf_1 on VBN")
    parser.add_argument("--json", help="write every figure here as well")
    args = parser.parse_args(argv)
    jobs = [(*point, cells, args.buffer) for point in itertools.product(
        simulate.PROCESSES, simulate.RESISTORS, simulate.TEMPERATURES) for cells in LOADS]
    results = simulate.parallel(corner, jobs)
    print(table(results))
    if args.json:
        with open(args.json, "w") as handle:
            json.dump(results, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
