#!/usr/bin/env python3
# Toggle rate of tessera_buf_1
import argparse
import math
import os
import sys

# Rates of the fixed sweep (GHz), each the frequency of the square wave at the source
RATES = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0)

# Cycles to settle and to measure, and samples in each cycle
SETTLE_CYCLES = 8
MEASURE_CYCLES = 8
POINTS = 200

# The least stated swing, and the bisection between the last pass and the first fail
LEAST_SWING = 0.25
RESOLUTION = 0.02
MAX_STEPS = 6

# At time zero the source is low, so the output pair must sit at least this far on the low side
START_V = 0.15

# The bias cell regulates only while VBN stays off the rails
RAIL_MARGIN = 0.05

FIGURE = "max_ghz"


class BenchError(Exception):
    pass


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"not a number: {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"not a finite number: {text!r} in {line!r}")
    return value


def parse(text):
    keys = {"supply": 1, "replica": 3, "counts": 3, "done": 1}
    found = {}
    rates = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["toggle"]:
            continue
        if len(fields) < 2 or fields[1] not in (*keys, "rate"):
            raise BenchError(f"unknown toggle line {line!r}")
        if fields[1] == "rate":
            if len(fields) != 6:
                raise BenchError(f"garbled rate line {line!r}")
            rate, least, flips, start = (number(field, line) for field in fields[2:])
            if rate <= 0:
                raise BenchError(f"rate not positive in {line!r}")
            if any(abs(rate - row["rate"]) <= 1e-9 * rate for row in rates):
                raise BenchError(f"rate {rate:g} GHz printed twice")
            rates.append(dict(rate=rate, least=least, flips=flips, start=start))
            continue
        if len(fields) != keys[fields[1]] + 2 or fields[1] in found:
            raise BenchError(f"garbled {fields[1]} line {line!r}")
        found[fields[1]] = [number(field, line) for field in fields[2:]]
    missing = [key for key in keys if key not in found]
    if missing:
        raise BenchError(f"no {missing[0]} line in the ngspice output")
    return found, rates


def passes(row, cycles):
    # The output must cross zero once for every input transition and reach the least swing
    return row["flips"] == 2 * cycles and row["least"] >= LEAST_SWING


def measure(text):
    found, rates = parse(text)

    # Check the bias and the counts that the deck ran with
    supply = found["supply"][0]
    vbn, _, replica_low = found["replica"]
    if not RAIL_MARGIN < vbn < supply - RAIL_MARGIN:
        raise BenchError(f"bias out of regulation: VBN {vbn:.4f} V at VDD {supply:.4f} V")
    if found["counts"] != [SETTLE_CYCLES, MEASURE_CYCLES, POINTS]:
        raise BenchError(f"the deck ran {found['counts']} cycles and points, not "
                         f"{[SETTLE_CYCLES, MEASURE_CYCLES, POINTS]}")
    if found["done"][0] != len(rates):
        raise BenchError(f"the deck ran {found['done'][0]:g} rates but printed {len(rates)}")

    # Check that every rate of the sweep ran, with the output pair the right way round
    for rate in RATES:
        if not any(abs(rate - row["rate"]) <= 1e-9 * rate for row in rates):
            raise BenchError(f"no result at {rate:g} GHz")
    for row in rates:
        if row["start"] > -START_V:
            raise BenchError(f"Y - Y_N is {row['start']:.4f} V at time zero at {row['rate']:g} GHz, "
                             f"with the source low it must be below {-START_V:g} V")
        if row["flips"] != round(row["flips"]) or row["flips"] < 0:
            raise BenchError(f"{row['flips']:g} crossings at {row['rate']:g} GHz is not a count")
        row["pass"] = passes(row, MEASURE_CYCLES)
    rates.sort(key=lambda row: row["rate"])
    return dict(supply=supply, vbn=vbn, regulated=supply - replica_low, rates=rates, **highest(rates))


def highest(rates):
    # Take the highest rate below the first failure, and keep any pass above it as a finding
    first_fail = next((row for row in rates if not row["pass"]), None)
    below = [row for row in rates if first_fail is None or row["rate"] < first_fail["rate"]]
    later = [row for row in rates if first_fail is not None and row["pass"] and row["rate"] > first_fail["rate"]]
    return dict(best=below[-1] if below else None, first_fail=first_fail, later_passes=later)


def tag(rate):
    return f"{rate:.6g}".replace(".", "p")


def report(measured, out=None):
    out = out or sys.stdout
    print(f"bias VBN {measured['vbn']:.4f} V, regulated swing {measured['regulated']:.4f} V", file=out)
    for row in measured["rates"]:
        verdict = "pass" if row["pass"] else "fail"
        print(f"{row['rate']:.6g} GHz: least swing {row['least']:.4f} V, "
              f"{row['flips']:.0f} of {2 * MEASURE_CYCLES} crossings, {verdict}", file=out)
    best, first_fail = measured["best"], measured["first_fail"]
    if first_fail is None:
        print(f"passes at every rate up to {best['rate']:.6g} GHz, the top of the sweep", file=out)
    elif best is None:
        print(f"fails at the lowest rate, {first_fail['rate']:.6g} GHz", file=out)
    for row in measured["later_passes"]:
        message = (f"toggle: fails at {first_fail['rate']:.6g} GHz below a pass at {row['rate']:.6g} GHz, "
                   f"so the figure stops below {first_fail['rate']:.6g} GHz")
        print(message, file=out)
        print(message, file=sys.stderr)
    for row in measured["rates"]:
        print(f"swing_{tag(row['rate'])}ghz_v = {row['least']:.6g}", file=out)
    print(f"{FIGURE} = {best['rate'] if best else 0:.6g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the toggle deck")
    parser.add_argument("log", nargs="?", help="ngspice output (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    if not args.log and not os.environ.get("SIGNOFF_DIR"):
        print("toggle: give the ngspice output or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    path = args.log or os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
        report(measure(text))
    except (OSError, BenchError) as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
