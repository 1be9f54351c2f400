#!/usr/bin/env python3
# Speed figures of tessera_mux2_1 against sg13g2_mux2_1
import argparse
import bisect
import math
import os
import sys

# Arcs of Y = S ? A1 : A0, each with the side inputs that let it through
INPUTS = ("A0", "A1", "S")
ARCS = (
    ("A0", {"A1": 0, "S": 0}),
    ("A0", {"A1": 1, "S": 0}),
    ("A1", {"A0": 0, "S": 1}),
    ("A1", {"A0": 1, "S": 1}),
    ("S", {"A0": 0, "A1": 1}),
    ("S", {"A0": 1, "A1": 0}),
)

# Tessera cells are timed at the differential zero crossing, kit cells at half the supply
FAMILIES = {
    "t": dict(cell="tessera_mux2_1", differential=True),
    "k": dict(cell="sg13g2_mux2_1", differential=False),
}
FIGURE = "mux2_vs_kit"

# An output counts as settled at the end of its window when the tessera pair
# is this far apart (about half the least stated swing) or the kit output
# within this share of its rail
SETTLED_V = 0.15
SETTLED_SHARE = 0.1

# Input and output must also hold still over the last tenth of each window,
# the tessera pair within this many volts and a kit net within this share of
# the supply
DRIFT_V = 0.002
DRIFT_SHARE = 0.01
TAIL = 0.1


class BenchError(Exception):
    pass


# Expected output, from the function of the cell and not from its program
def mux(values):
    return values["A1"] if values["S"] else values["A0"]


def tag(pin, side):
    bits = "".join(str(side[name]) for name in INPUTS if name != pin)
    return f"{pin.lower()}_{bits}"


def label(pin, side):
    return f"{pin} with " + " ".join(f"{name}={side[name]}" for name in INPUTS if name != pin)


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"not a number: {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"not a finite number: {text!r} in {line!r}")
    return value


def parse_log(text):
    keys = {"supply": 1, "replica": 3, "edges": 3, "fanout": 2}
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


def signals(waves, family, name, supply):
    time = column(waves, "time")
    if FAMILIES[family]["differential"]:
        def pair(node):
            true, complement = column(waves, node), column(waves, node + "_n")
            return [a - b for a, b in zip(true, complement)]
        return time, pair(f"{name}_in"), pair(f"{name}_y"), 0.0
    return time, column(waves, f"{name}_in"), column(waves, f"{name}_y"), supply / 2


def settled(family, value, expected, supply):
    if FAMILIES[family]["differential"]:
        return value >= SETTLED_V if expected else value <= -SETTLED_V
    if expected:
        return value >= (1 - SETTLED_SHARE) * supply
    return value <= SETTLED_SHARE * supply


def check_flat(family, time, values, start, end, supply, where):
    limit = DRIFT_V if FAMILIES[family]["differential"] else DRIFT_SHARE * supply
    drift = abs(value_at(time, values, end) - value_at(time, values, end - TAIL * (end - start)))
    if drift >= limit:
        raise BenchError(f"{where} still moves by {drift * 1e3:.1f} mV at the end of its window")


def edge_time(time, values, start, stop, low, high):
    # Time from 10 % to 90 % of the step, for the report only
    marks = []
    for share in (0.1, 0.9):
        found = crossings(time, values, low + share * (high - low), start, stop)
        if not found:
            return math.nan
        marks.append(found[0][0])
    return abs(marks[1] - marks[0])


def measure_arc(waves, family, pin, side, supply, edges):
    name = f"{family}_{tag(pin, side)}"
    time, wave_in, wave_out, level = signals(waves, family, name, supply)
    rise, fall, stop = edges
    results = []
    for sense, start, end in ((1, rise, fall), (-1, fall, stop)):
        before = dict(side, **{pin: 0 if sense > 0 else 1})
        after = dict(side, **{pin: 1 if sense > 0 else 0})
        where = f"{FAMILIES[family]['cell']} {label(pin, side)} {'rise' if sense > 0 else 'fall'}"

        # Check the old and new output levels against the function
        out_before = value_at(time, wave_out, start)
        out_after = value_at(time, wave_out, end)
        if not settled(family, out_before, mux(before), supply):
            raise BenchError(f"{where}: output {out_before:.4f} V before the edge is not {mux(before)}")
        if not settled(family, out_after, mux(after), supply):
            raise BenchError(f"{where}: output {out_after:.4f} V at the end of the window is not {mux(after)}")
        check_flat(family, time, wave_out, start, end, supply, f"{where}: output")
        check_flat(family, time, wave_in, start, end, supply, f"{where}: input")

        # Find the one input crossing and the one output crossing
        found_in = crossings(time, wave_in, level, start, end)
        if len(found_in) != 1 or found_in[0][1] != sense:
            raise BenchError(f"{where}: input crosses {len(found_in)} times, not once {'up' if sense > 0 else 'down'}")
        expected = 1 if mux(after) else -1
        if mux(after) == mux(before):
            raise BenchError(f"{where}: the arc does not change the output")
        found_out = crossings(time, wave_out, level, start, end)
        if len(found_out) != 1 or found_out[0][1] != expected:
            raise BenchError(f"{where}: output crosses {len(found_out)} times, not once "
                             f"{'up' if expected > 0 else 'down'}")
        delay = found_out[0][0] - found_in[0][0]
        if delay <= 0:
            raise BenchError(f"{where}: output crosses {-delay * 1e12:.1f} ps before the input")

        low, high = value_at(time, wave_in, start), value_at(time, wave_in, end)
        results.append(dict(family=family, where=where, delay=delay,
                            input_edge=edge_time(time, wave_in, start, end, low, high)))
    return results


def measure(log_text, waves_text):
    log = parse_log(log_text)
    supply = log["supply"][0]
    vbn, _, replica_low = log["replica"]
    if not 0.05 < vbn < supply - 0.05:
        raise BenchError(f"replica amplifier out of regulation: VBN {vbn:.4f} V at VDD {supply:.4f} V")
    fanout, loads = log["fanout"]
    if fanout != round(fanout) or fanout < 1:
        raise BenchError(f"fanout {fanout:g} is not a whole number of loads")
    if abs(loads - fanout) > 1e-6:
        raise BenchError(f"the deck placed {loads:g} loads for a fanout of {fanout:g}")
    rise, fall, stop = log["edges"]
    if not 0 < rise < fall < stop:
        raise BenchError(f"edges out of order: {log['edges']}")

    waves = parse_waves(waves_text)
    if column(waves, "time")[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {column(waves, 'time')[-1] * 1e9:.3f} ns")
    results = []
    for family in FAMILIES:
        for pin, side in ARCS:
            results += measure_arc(waves, family, pin, side, supply, (rise, fall, stop))
    return dict(supply=supply, fanout=int(fanout), regulated=supply - replica_low, results=results)


def worst(results, family):
    chosen = [result for result in results if result["family"] == family]
    if not chosen:
        raise BenchError(f"no arcs of {FAMILIES[family]['cell']}")
    return max(chosen, key=lambda result: result["delay"])


def report(measured, out=None):
    out = out or sys.stdout
    print(f"fanout {measured['fanout']}, regulated swing {measured['regulated']:.4f} V", file=out)
    for result in measured["results"]:
        print(f"{result['where']}: {result['delay'] * 1e12:.1f} ps, "
              f"input edge {result['input_edge'] * 1e12:.1f} ps (10 to 90 %)", file=out)
    tessera, kit = worst(measured["results"], "t"), worst(measured["results"], "k")
    print(f"worst {tessera['where']}: {tessera['delay'] * 1e12:.1f} ps", file=out)
    print(f"worst {kit['where']}: {kit['delay'] * 1e12:.1f} ps", file=out)
    print(f"{FIGURE} = {tessera['delay'] / kit['delay']:.6g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the speed deck")
    parser.add_argument("folder", nargs="?", help="run folder with run.log and speed.dat (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("speed: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            log_text = handle.read()
        with open(os.path.join(folder, "speed.dat")) as handle:
            waves_text = handle.read()
        report(measure(log_text, waves_text))
    except (OSError, BenchError) as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
