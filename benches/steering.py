#!/usr/bin/env python3
# Steering and headroom figures
import argparse
import itertools
import math
import os
import sys

# Expected output of each cell, written from the specification, not from the programs
CELLS = {
    "tessera_buf_1": (("A",), lambda v: v["A"]),
    "tessera_mux2_1": (("A0", "A1", "S"), lambda v: v["A1"] if v["S"] else v["A0"]),
    "tessera_and2_1": (("A", "B"), lambda v: v["A"] & v["B"]),
    "tessera_xor2_1": (("A", "B"), lambda v: v["A"] ^ v["B"]),
    "tessera_maj3_1": (("A", "B", "C"), lambda v: int(v["A"] + v["B"] + v["C"] >= 2)),
    "tessera_ao21_1": (("A1", "A2", "B1"), lambda v: (v["A1"] & v["A2"]) | v["B1"]),
    "tessera_latch_1": (("D", "GATE"), lambda v: v["D"] if v["GATE"] else v["Q"]),
}
STATE = {"tessera_latch_1": ("Q", "GATE")}

FIGURES = {
    "steering": ("worst_swing_v", "worst_droop_v"),
    "headroom": ("tail_margin_v",),
}

# The stand-in amplifier regulates only while its output stays off the rails
RAIL_MARGIN = 0.05


class BenchError(Exception):
    pass


def vectors(cell):
    inputs, _ = CELLS[cell]
    found = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        if cell in STATE:
            state, enable = STATE[cell]
            if not values[enable]:
                for stored in (0, 1):
                    found.append({**values, state: stored})
                continue
        found.append(values)
    return found


def label(values):
    return ",".join(f"{name}={value}" for name, value in values.items())


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"not a number: {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"not a finite number: {text!r} in {line!r}")
    return value


def parse_label(text, line):
    values = {}
    for part in text.split(","):
        name, equals, value = part.partition("=")
        if not equals or value not in ("0", "1") or name in values:
            raise BenchError(f"garbled vector {text!r} in {line!r}")
        values[name] = int(value)
    return values


def parse(text):
    supply = replica = None
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "supply":
            if len(fields) != 2 or supply is not None:
                raise BenchError(f"garbled supply line {line!r}")
            supply = number(fields[1], line)
        elif fields[0] == "replica":
            if len(fields) != 4 or replica is not None:
                raise BenchError(f"garbled replica line {line!r}")
            replica = tuple(number(field, line) for field in fields[1:])
        elif fields[0] == "vector":
            if len(fields) != 7:
                raise BenchError(f"garbled vector line {line!r}")
            cell = fields[1]
            if cell not in CELLS:
                raise BenchError(f"unknown cell {cell} in {line!r}")
            values = parse_label(fields[2], line)
            key = (cell, label(values))
            if key in rows:
                raise BenchError(f"vector printed twice: {line!r}")
            y, y_n, tail, vdss = (number(field, line) for field in fields[3:])
            if vdss <= 0:
                raise BenchError(f"saturation voltage not positive in {line!r}")
            rows[key] = dict(cell=cell, values=values, y=y, y_n=y_n, tail=tail, vdss=vdss)
    if supply is None:
        raise BenchError("no supply line")
    if replica is None:
        raise BenchError("no replica line")
    return supply, replica, rows


def measure(text):
    supply, replica, rows = parse(text)

    # Check that the bias cell regulates
    vbn, replica_y, replica_y_n = replica
    if not RAIL_MARGIN < vbn < supply - RAIL_MARGIN:
        raise BenchError(f"bias out of regulation: VBN {vbn:.4f} V at VDD {supply:.4f} V")

    # Check that every vector of every cell is there, and nothing else
    expected = {(cell, label(values)) for cell in CELLS for values in vectors(cell)}
    missing = sorted(expected - set(rows))
    extra = sorted(set(rows) - expected)
    if missing:
        raise BenchError(f"{len(missing)} vectors missing, first {missing[0][0]} {missing[0][1]}")
    if extra:
        raise BenchError(f"unexpected vectors, first {extra[0][0]} {extra[0][1]}")

    results = [evaluate(rows[(cell, label(values))], supply) for cell in CELLS for values in vectors(cell)]
    return dict(supply=supply, vbn=vbn, regulated=supply - replica_y_n, results=results)


def evaluate(row, supply):
    # Sign the swing by the expected output and take the droop of the higher output
    sense = 1 if CELLS[row["cell"]][1](row["values"]) else -1
    return dict(row, vector=label(row["values"]),
                swing=sense * (row["y"] - row["y_n"]),
                droop=supply - max(row["y"], row["y_n"]),
                margin=row["tail"] - row["vdss"])


def worst(results):
    return dict(
        worst_swing_v=min(results, key=lambda r: r["swing"]),
        worst_droop_v=max(results, key=lambda r: r["droop"]),
        tail_margin_v=min(results, key=lambda r: r["margin"]),
    )


def report(measured, bench, out=None):
    out = out or sys.stdout
    print(f"replica VBN {measured['vbn']:.4f} V, regulated swing {measured['regulated']:.4f} V", file=out)
    for r in measured["results"]:
        print(f"{r['cell']} {r['vector']}: Y {r['y']:.4f} Y_N {r['y_n']:.4f} swing {r['swing']:.4f} "
              f"droop {r['droop']:.4f} tail {r['tail']:.4f} vdss {r['vdss']:.4f} margin {r['margin']:.4f}",
              file=out)
    key = {"worst_swing_v": "swing", "worst_droop_v": "droop", "tail_margin_v": "margin"}
    picked = worst(measured["results"])
    for name in FIGURES[bench]:
        r = picked[name]
        print(f"{name} at {r['cell']} {r['vector']}", file=out)
    for name in FIGURES[bench]:
        print(f"{name} = {picked[name][key[name]]:.9g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the steering deck")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("log", nargs="?", help="ngspice output (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    if not args.log and not os.environ.get("SIGNOFF_DIR"):
        print("steering: give the ngspice output or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    path = args.log or os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
        report(measure(text), args.bench)
    except (OSError, BenchError) as error:
        print(f"steering: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
