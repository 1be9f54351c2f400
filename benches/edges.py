#!/usr/bin/env python3
# Edge symmetry figures of tessera_buf_1
import argparse
import bisect
import math
import os
import sys

# Input transitions (10 % to 90 %) and loads, as the characteriser tabulates them
TRANSITIONS_PS = (20, 80, 250)
LOADS = (1, 4)
WAVES = "edges.dat"
FIGURE = "gap_pct"
PARTS = ("gap_delay_ps", "gap_y_ps", "gap_yn_ps")

# Each output must move at least this far on every edge, and the pair must end
# at least this far apart in the sense of the input (about half the least stated swing)
SETTLED_V = 0.15

# Every output must hold within this many volts over the last tenth of each
# window, because a level still moving shifts its mid-swing (0.5 mV is about
# 1 ps at a fanout of four at ss)
DRIFT_V = 0.0005
TAIL = 0.1

# The measured input transition must be the labelled one within this share
TRANSITION_SHARE = 0.02

# The bias cell regulates only while VBN stays off the rails
RAIL_MARGIN = 0.05


class BenchError(Exception):
    pass


def input_node(transition):
    return f"in_{transition}ps"


def cell_node(transition, loads):
    return f"buf_{transition}ps_fo{loads}"


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"not a number: {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"not a finite number: {text!r} in {line!r}")
    return value


def parse_log(text):
    keys = {"supply": 1, "replica": 3, "edges": 3}
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["bench"]:
            continue
        if len(fields) < 2 or fields[1] not in keys:
            raise BenchError(f"unknown bench line {line!r}")
        if len(fields) != keys[fields[1]] + 2 or fields[1] in found:
            raise BenchError(f"garbled {fields[1]} line {line!r}")
        found[fields[1]] = [number(field, line) for field in fields[2:]]
    missing = [key for key in keys if key not in found]
    if missing:
        raise BenchError(f"no {missing[0]} line in the ngspice output")
    return found


def parse_waves(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("empty waveform file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise BenchError(f"waveform file has no time column: {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise BenchError("waveform file repeats a column")
    columns = [[] for _ in names]
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"waveform row with {len(fields)} fields, not {len(names)}: {line[:60]!r}")
        for column, field in zip(columns, fields):
            column.append(number(field, line[:60]))
    time = columns[0]
    if len(time) < 10:
        raise BenchError(f"only {len(time)} time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("time does not increase")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    return {name.lower(): column for name, column in zip(names, columns)}


def column(waves, name):
    if name not in waves:
        raise BenchError(f"no column {name} in the waveform file")
    return waves[name]


def crossings(time, values, level, start, stop):
    found = []
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) or (before >= 0 > after):
            share = before / (before - after)
            when = time[index - 1] + share * (time[index] - time[index - 1])
            if start <= when < stop:
                found.append((when, 1 if after >= 0 else -1))
    return found


def value_at(time, values, when):
    # Allow a femtosecond of rounding at either end
    if not time[0] - 1e-15 <= when <= time[-1] + 1e-15:
        raise BenchError(f"no waveform at {when * 1e9:.3f} ns")
    when = min(max(when, time[0]), time[-1])
    index = min(max(bisect.bisect_left(time, when), 1), len(time) - 1)
    share = (when - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def settled_level(time, values, start, end, where):
    # Read the level at the end of a window and check that it has stopped moving
    level = value_at(time, values, end)
    drift = abs(level - value_at(time, values, end - TAIL * (end - start)))
    if drift >= DRIFT_V:
        raise BenchError(f"{where} still moves by {drift * 1e3:.2f} mV at {end * 1e9:.3f} ns")
    return level


def one_crossing(time, values, level, start, end, sense, where):
    found = crossings(time, values, level, start, end)
    if len(found) != 1 or found[0][1] != sense:
        raise BenchError(f"{where} crosses {len(found)} times, not once {'up' if sense > 0 else 'down'}")
    return found[0][0]


def transition_time(time, values, start, end, low, high):
    marks = []
    for share in (0.1, 0.9):
        found = crossings(time, values, low + share * (high - low), start, end)
        if not found:
            return math.nan
        marks.append(found[0][0])
    return abs(marks[1] - marks[0])


def measure_cell(waves, transition, loads, edges):
    name = cell_node(transition, loads)
    node = input_node(transition)
    time = column(waves, "time")
    true_in, complement_in = column(waves, node), column(waves, node + "_n")
    wave_in = [a - b for a, b in zip(true_in, complement_in)]
    outputs = {"Y": column(waves, f"{name}_y"), "Y_N": column(waves, f"{name}_y_n")}
    wave_out = [a - b for a, b in zip(outputs["Y"], outputs["Y_N"])]
    rise, fall, stop = edges
    results = []
    for sense, previous, start, end in ((1, 0.0, rise, fall), (-1, rise, fall, stop)):
        where = f"{transition} ps fanout {loads} {'rise' if sense > 0 else 'fall'}"

        # Check that the input pair moves once with the labelled transition
        in_before = value_at(time, wave_in, start)
        in_after = value_at(time, wave_in, end)
        t_in = one_crossing(time, wave_in, 0.0, start, end, sense, f"{where}: input")
        measured = transition_time(time, wave_in, start, end, in_before, in_after)
        if not abs(measured - transition * 1e-12) <= TRANSITION_SHARE * transition * 1e-12:
            raise BenchError(f"{where}: input takes {measured * 1e12:.1f} ps from 10 % to 90 %, "
                             f"not {transition} ps")

        # Find the differential zero crossing
        out_before = settled_level(time, wave_out, previous, start, f"{where}: output pair")
        out_after = settled_level(time, wave_out, start, end, f"{where}: output pair")
        if sense * out_before > -SETTLED_V or sense * out_after < SETTLED_V:
            raise BenchError(f"{where}: output pair goes from {out_before:.4f} V to {out_after:.4f} V, "
                             f"not {'up' if sense > 0 else 'down'} through {SETTLED_V} V")
        zero = one_crossing(time, wave_out, 0.0, start, end, sense, f"{where}: output pair")
        delay = zero - t_in
        if delay <= 0:
            raise BenchError(f"{where}: output pair crosses {-delay * 1e12:.1f} ps before the input")

        # Find each output's crossing of its own mid-swing
        gaps = {}
        for pin, direction in (("Y", sense), ("Y_N", -sense)):
            before = settled_level(time, outputs[pin], previous, start, f"{where}: {pin}")
            after = settled_level(time, outputs[pin], start, end, f"{where}: {pin}")
            if direction * (after - before) < SETTLED_V:
                raise BenchError(f"{where}: {pin} goes from {before:.4f} V to {after:.4f} V, "
                                 f"not {'up' if direction > 0 else 'down'} by {SETTLED_V} V")
            middle = (before + after) / 2
            gaps[pin] = one_crossing(time, outputs[pin], middle, start, end, direction, f"{where}: {pin}") - zero

        worst_gap = max(abs(gaps["Y"]), abs(gaps["Y_N"]))
        results.append(dict(where=where, delay=delay, gap_y=gaps["Y"], gap_yn=gaps["Y_N"],
                            percent=100 * worst_gap / delay))
    return results


def measure(log_text, waves_text):
    log = parse_log(log_text)
    supply = log["supply"][0]
    vbn, _, replica_low = log["replica"]
    if not RAIL_MARGIN < vbn < supply - RAIL_MARGIN:
        raise BenchError(f"bias out of regulation: VBN {vbn:.4f} V at VDD {supply:.4f} V")
    rise, fall, stop = log["edges"]
    if not 0 < rise < fall < stop:
        raise BenchError(f"edges out of order: {log['edges']}")

    waves = parse_waves(waves_text)
    if column(waves, "time")[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {column(waves, 'time')[-1] * 1e9:.3f} ns")
    results = []
    for transition in TRANSITIONS_PS:
        for loads in LOADS:
            results += measure_cell(waves, transition, loads, (rise, fall, stop))
    return dict(supply=supply, vbn=vbn, regulated=supply - replica_low, results=results)


def worst(results):
    if not results:
        raise BenchError("no edges measured")
    return max(results, key=lambda result: result["percent"])


def report(measured, out=None):
    out = out or sys.stdout
    print(f"VBN {measured['vbn']:.4f} V, regulated swing {measured['regulated']:.4f} V", file=out)
    for result in measured["results"]:
        print(f"{result['where']}: delay {result['delay'] * 1e12:.2f} ps, Y {result['gap_y'] * 1e12:+.2f} ps, "
              f"Y_N {result['gap_yn'] * 1e12:+.2f} ps, gap {result['percent']:.3f} %", file=out)
    picked = worst(measured["results"])
    print(f"worst {picked['where']}", file=out)
    print(f"{FIGURE} = {picked['percent']:.6g}", file=out)
    for name, key in zip(PARTS, ("delay", "gap_y", "gap_yn")):
        print(f"{name} = {picked[key] * 1e12:.6g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the edge symmetry deck")
    parser.add_argument("folder", nargs="?", help=f"run folder with run.log and {WAVES} (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("edges: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            log_text = handle.read()
        with open(os.path.join(folder, WAVES)) as handle:
            waves_text = handle.read()
        report(measure(log_text, waves_text))
    except (OSError, BenchError) as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
