#!/usr/bin/env python3
# Bias bench figures
import argparse
import math
import os
import sys
from pathlib import Path

STARTUP_FILE = "startup.txt"
LOOP_FILE = "loop.txt"
RIPPLE_FILE = "ripple.txt"
STARTUP_END_US = 4.0
SWITCH_NS = 1
RIPPLE_WINDOW_NS = 12
# VBN is settled once it stays within this share of its final value, read at the end of the start-up run
SETTLED = 0.01
# VBN must have settled this long before the end, or the final value is not final
SETTLE_GUARD_US = 1.0
# Ends of a run that fall short by less than this are taken as reached
END_SLACK = 1e-12
# VBN below this when the cells switch means the ripple run did not start from the bias
LEAST_VBN = 0.2
# Phase of the loop gain at the lowest frequency; more means a sign error or no loop
LOW_PHASE_DEG = 30


class BenchError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"not a number: {text!r} in {where}") from None
    if not math.isfinite(value):
        raise BenchError(f"not a finite number: {text!r} in {where}")
    return value


def table(path, columns):
    """Rows of a wrdata file, in pairs of columns that share their first one."""
    if not path.exists():
        raise BenchError(f"no {path.name} in {path.parent}")
    rows = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise BenchError(f"{path.name} line {index}: {len(fields)} columns, expected {columns}")
        values = [number(field, f"{path.name} line {index}") for field in fields]
        for scale in range(2, columns, 2):
            if values[scale] != values[0]:
                raise BenchError(f"{path.name} line {index}: the columns do not share one scale")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds {len(rows)} rows")
    scale = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise BenchError(f"{path.name}: the first column does not rise")
    return rows


def interpolate(x, xs, ys):
    if not xs[0] <= x <= xs[-1]:
        raise BenchError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def settling_time(times, values, final_time):
    """First time after which the value stays within SETTLED of its value at final_time."""
    final = interpolate(min(final_time, times[-1]), times, values)
    if final <= 0:
        raise BenchError(f"VBN settles at {final:g} V, not above 0 V")
    band = SETTLED * final
    settled = times[0]
    for time, value in zip(times, values):
        if time > final_time:
            break
        if abs(value - final) > band:
            settled = time
    if settled >= final_time - SETTLE_GUARD_US * 1e-6:
        raise BenchError(f"VBN never settles more than {SETTLE_GUARD_US:g} us before the end of the start-up run")
    later = [time for time in times if time > settled]
    return later[0]


def startup_us(rows):
    times = [row[0] for row in rows]
    final_time = STARTUP_END_US * 1e-6
    if times[-1] < final_time - END_SLACK:
        raise BenchError(f"the start-up run ends at {times[-1]:g} s, before {final_time:g} s")
    slowest = 0.0
    for column in range(1, len(rows[0]), 2):
        slowest = max(slowest, settling_time(times, [row[column] for row in rows], final_time))
    return slowest * 1e6


def ripple_mv(rows):
    times = [row[0] for row in rows]
    values = [row[1] for row in rows]
    start = SWITCH_NS * 1e-9
    end = start + RIPPLE_WINDOW_NS * 1e-9
    if times[-1] < end - END_SLACK:
        raise BenchError(f"the transient ends at {times[-1]:g} s, before the ripple window ends at {end:g} s")
    before = interpolate(start, times, values)
    if before < LEAST_VBN:
        raise BenchError(f"VBN is {before:.3f} V when the cells switch; the ripple run did not start from the bias")
    window = [value for time, value in zip(times, values) if start <= time <= end]
    if len(window) < 10:
        raise BenchError(f"{len(window)} points in the ripple window")
    return max(abs(value - before) for value in window) * 1e3


def phase_margin_deg(rows):
    frequency = [row[0] for row in rows]
    gain = [row[1] for row in rows]
    phase = [row[3] for row in rows]
    if gain[0] <= 0:
        raise BenchError(f"loop gain {gain[0]:.1f} dB at {frequency[0]:g} Hz, no loop to judge")
    if abs(phase[0]) > LOW_PHASE_DEG:
        raise BenchError(f"loop phase {phase[0]:.1f} deg at {frequency[0]:g} Hz; the feedback is not negative")
    for index in range(1, len(rows)):
        if gain[index] <= 0:
            share = gain[index - 1] / (gain[index - 1] - gain[index])
            return 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
    raise BenchError(f"loop gain stays above 0 dB up to {frequency[-1]:g} Hz")


def figures(folder):
    folder = Path(folder)
    return {"start_us": startup_us(table(folder / STARTUP_FILE, 4)),
            "phase_margin_deg": phase_margin_deg(table(folder / LOOP_FILE, 4)),
            "vbn_ripple_mv": ripple_mv(table(folder / RIPPLE_FILE, 2))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/bias.py")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("bias: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(args.folder)
    except BenchError as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
