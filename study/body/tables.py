# Result tables of the body study

import argparse
import json
import sys
from pathlib import Path

from study.body import candidates as cands
from study.body import simulate
from study.body.sweep import LIMITS, SweepError

CORNER_TITLES = {"tt": "tt 1.2 V 25 C", "ss_hot": "ss 1.08 V 125 C", "ss_cold": "ss 1.08 V -40 C"}


def load(path):
    try:
        rows = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    failed = [row["error"] for row in rows if "error" in row]
    if failed:
        raise SweepError(f"{path} holds failed runs: {failed[0]}")
    return rows


def mark(key, value):
    sense, limit = LIMITS[key]
    ok = value >= limit if sense == ">=" else value <= limit
    return f"{value:.3f}" + ("" if ok else "*")


def steering_table(rows, errors=(-10, 0, 10)):
    index = {(row["candidate"], row["corner"], row["resistors"], row["error_mv"]): row["summary"]
             for row in rows if row.get("seed") is None}
    lines = ["| Candidate | Corner | Resistors | Swing at " + " / ".join(f"{error:+d}" for error in errors)
             + " mV | Worst droop | Least margin | Tail current (uA) |", "|---|---|---|---|---|---|---|"]
    for candidate in cands.CANDIDATES:
        for corner in simulate.CORNERS:
            for resistors in simulate.RESISTOR_CORNERS:
                found = [index.get((candidate, corner, resistors, error)) for error in errors]
                if any(item is None for item in found):
                    continue
                swings = " / ".join(mark("swing", item["swing"]) for item in found)
                droop = mark("droop", max(item["droop"] for item in found))
                margin = mark("margin", min(item["margin"] for item in found))
                currents = f"{min(item['current_least'] for item in found) * 1e6:.1f} to " \
                           f"{max(item['current_most'] for item in found) * 1e6:.1f}"
                lines.append(f"| {candidate} | {CORNER_TITLES[corner]} | {resistors} | {swings} | {droop} | "
                             f"{margin} | {currents} |")
    return "\n".join(lines)


def worst_table(rows):
    lines = ["| Candidate | Worst swing (V) | Where | Worst droop (V) | Least margin (V) | Least inner swing (V) | "
             "Misses |", "|---|---|---|---|---|---|---|"]
    for candidate in cands.CANDIDATES:
        mine = [row for row in rows if row["candidate"] == candidate and row.get("seed") is None]
        if not mine:
            continue
        low = min(mine, key=lambda row: row["summary"]["swing"])
        droop = max(row["summary"]["droop"] for row in mine)
        margin = min(row["summary"]["margin"] for row in mine)
        inner = [row["summary"]["inner"] for row in mine if "inner" in row["summary"]]
        misses = sum(1 for row in mine if row["summary"]["misses"])
        where = f"{low['corner']} {low['resistors']} {low['error_mv']:+d} mV, {low['summary']['swing_at']}"
        lines.append(f"| {candidate} | {mark('swing', low['summary']['swing'])} | {where} | {mark('droop', droop)} | "
                     f"{mark('margin', margin)} | {min(inner):.3f} |" if inner else
                     f"| {candidate} | {mark('swing', low['summary']['swing'])} | {where} | {mark('droop', droop)} | "
                     f"{mark('margin', margin)} | |")
        lines[-1] += f" {misses} of {len(mine)} |"
    return "\n".join(lines)


def mismatch_table(rows):
    samples = [row for row in rows if row.get("seed") is not None]
    groups = {}
    for row in samples:
        groups.setdefault((row["candidate"], row["corner"], row["resistors"], row["error_mv"]), []).append(row)
    lines = ["| Candidate | Corner | Resistors | Samples | Least swing (V) | Mean worst swing (V) | Worst droop (V) | "
             "Least margin (V) |", "|---|---|---|---|---|---|---|---|"]
    for (candidate, corner, resistors, _), group in sorted(groups.items()):
        swings = [row["summary"]["swing"] for row in group]
        lines.append(f"| {candidate} | {CORNER_TITLES[corner]} | {resistors} | {len(group)} | "
                     f"{mark('swing', min(swings))} | {sum(swings) / len(swings):.3f} | "
                     f"{mark('droop', max(row['summary']['droop'] for row in group))} | "
                     f"{mark('margin', min(row['summary']['margin'] for row in group))} |")
    return "\n".join(lines)


def delay_table(rows):
    index = {(row["candidate"], row["function"], row["corner"], row["fanout"]): row for row in rows}
    functions = sorted({row["function"] for row in rows}, key=lambda name: list(cands.FUNCTIONS).index(name))
    heading = [f"{name.replace('tessera_', '').replace('_1', '')} {corner} FO{fanout}"
               for name in functions for corner in ("tt", "ss_hot") for fanout in (1, 4)]
    lines = ["| Candidate | " + " | ".join(heading) + " |", "|---|" + "---|" * len(heading)]
    for candidate in cands.CANDIDATES:
        cells = []
        for name in functions:
            for corner in ("tt", "ss_hot"):
                for fanout in (1, 4):
                    row = index.get((candidate, name, corner, fanout))
                    cells.append(f"{row['worst_ps']:.0f}" if row else "")
        if any(cells):
            lines.append(f"| {candidate} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.body.tables")
    parser.add_argument("--sweep", default="build/study/sweep/results.json")
    parser.add_argument("--mismatch", default=None)
    parser.add_argument("--delay", default=None)
    args = parser.parse_args(argv)
    try:
        rows = load(args.sweep)
        print(worst_table(rows) + "\n")
        print(steering_table(rows) + "\n")
        if args.mismatch:
            print(mismatch_table(load(args.mismatch)) + "\n")
        if args.delay:
            print(delay_table(load(args.delay)) + "\n")
    except SweepError as error:
        print(f"tables: FAILED {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
