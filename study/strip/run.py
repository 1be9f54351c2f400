# End-fed strip study runs

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from study.body import simulate
from study.strip import deck, hand, kit

VARIANTS = ("lumped", "endfed", "gatefed")
LIMIT_SWING_MV = 2.0
LIMIT_DELAY_PERCENT = 2.0
# Hand and simulated far-end drops must agree this closely (ratio)
HAND_TOLERANCE = 1.25
PARALLEL_RUNS = 2
# ngspice only warns when a printed or measured vector is missing
MISSING_VECTOR = re.compile(r"not available or has zero length|no such vector", re.IGNORECASE)


class StripError(RuntimeError):
    pass


def required_figures():
    names = [f"on_{variant}" for variant in (*VARIANTS, "equivalent")] + ["drop_source", "drop_drain"]
    for variant in VARIANTS:
        names += [f"swing_{variant}_a", f"swing_{variant}_b", f"delay_{variant}_fall", f"delay_{variant}_rise"]
    return names


def figures(output, names=None):
    """Read each printed figure. A missing, unreadable or contradicting value fails."""
    missing = MISSING_VECTOR.search(output)
    if missing:
        line = output[output.rfind("\n", 0, missing.start()) + 1:].splitlines()[0]
        raise StripError(f"ngspice: {line.strip()}")
    found = {}
    for name in names or required_figures():
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE | re.IGNORECASE)
        if not values:
            raise StripError(f"no {name} in the ngspice output")
        try:
            numbers = {float(value) for value in values}
        except ValueError:
            raise StripError(f"{name} is not a number: {values}") from None
        if len(numbers) > 1 or not all(math.isfinite(number) for number in numbers):
            raise StripError(f"{name} reads {values}")
        found[name] = numbers.pop()
    return found


def swing(first, second):
    """Least differential swing of the two settled states. The first must be positive and the second negative."""
    if not (first > 0 > second):
        raise StripError(f"output sense is wrong: {first:g} V before the first step, {second:g} V before the second")
    return min(first, -second)


def delay(fall, rise):
    window = deck.SECOND_STEP - deck.FIRST_STEP
    for edge, value in (("fall", fall), ("rise", rise)):
        if not 0 < value < window:
            raise StripError(f"{edge} delay {value:g} s is outside 0 to {window:g} s")
    return max(fall, rise)


def summarize(values):
    row = {}
    for variant in VARIANTS:
        row[f"swing_{variant}"] = swing(values[f"swing_{variant}_a"], values[f"swing_{variant}_b"])
        row[f"delay_{variant}"] = delay(values[f"delay_{variant}_fall"], values[f"delay_{variant}_rise"])
    for variant in (*VARIANTS, "equivalent"):
        if not values[f"on_{variant}"] > 0:
            raise StripError(f"on-current of the {variant} device is {values[f'on_{variant}']:g} A")
    row["on_lumped"], row["on_endfed"] = values["on_lumped"], values["on_endfed"]
    row["on_change_percent"] = 100 * (values["on_endfed"] / values["on_lumped"] - 1)
    row["on_equivalent_percent"] = 100 * (values["on_equivalent"] / values["on_lumped"] - 1)
    row["swing_change_mv"] = 1e3 * (row["swing_endfed"] - row["swing_lumped"])
    row["delay_change_ps"] = 1e12 * (row["delay_endfed"] - row["delay_lumped"])
    row["delay_change_percent"] = 100 * (row["delay_endfed"] / row["delay_lumped"] - 1)
    row["gate_change_ps"] = 1e12 * (row["delay_gatefed"] - row["delay_lumped"])
    return row


def exceeds(row, swing_mv=LIMIT_SWING_MV, delay_percent=LIMIT_DELAY_PERCENT):
    return abs(row["swing_change_mv"]) > swing_mv or abs(row["delay_change_percent"]) > delay_percent


def hand_check(values, sheets, temperature, geometry):
    """Far-end drops of the end-fed device by hand against the simulation, for both strips."""
    hot = sheets.at(temperature)
    checks = {}
    for strip, width in (("source", geometry.source_strip), ("drain", geometry.drain_strip)):
        expected = hand.far_end_drop(values["on_endfed"], hot.activ, width, hot.contact, geometry)
        simulated = values[f"drop_{strip}"]
        if not simulated > 0 or not 1 / HAND_TOLERANCE <= expected / simulated <= HAND_TOLERANCE:
            raise StripError(f"{strip} strip drop {simulated * 1e3:.4g} mV simulated, {expected * 1e3:.4g} mV by hand")
        checks[strip] = (expected, simulated)
    return checks


def current_check(row):
    """The lumped device with the hand's series resistances must lose about the end-fed device's current."""
    simulated, expected = row["on_change_percent"], row["on_equivalent_percent"]
    if not simulated < 0 or not 1 / HAND_TOLERANCE <= expected / simulated <= HAND_TOLERANCE:
        raise StripError(f"end-fed current change {simulated:+.3g} %, {expected:+.3g} % with the hand's resistances")


def run_one(corner, sheets, folder, slices, geometry, time_step=deck.TIME_STEP):
    name = f"{corner}_{sheets.name}"
    text = deck.bench(corner, sheets, slices, geometry, time_step=time_step)
    output = simulate.run(text, folder / name, name=name)
    values = figures(output)
    row = summarize(values)
    row["hand"] = hand_check(values, sheets, deck.CORNERS[corner]["temp"], geometry)
    current_check(row)
    row["corner"], row["set"] = corner, sheets.name
    return row


def table(rows):
    lines = ["| Corner | Resistances | On-current, lumped (µA) | End-fed change (%) | Swing, lumped (mV) "
             "| End-fed change (mV) | Delay, lumped (ps) | End-fed change (ps) | End-fed change (%) "
             "| Of which gate poly (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['set']} | {row['on_lumped'] * 1e6:.2f} | {row['on_change_percent']:+.2f} "
                     f"| {row['swing_lumped'] * 1e3:.1f} | {row['swing_change_mv']:+.2f} "
                     f"| {row['delay_lumped'] * 1e12:.1f} | {row['delay_change_ps']:+.2f} "
                     f"| {row['delay_change_percent']:+.2f} | {row['gate_change_ps']:+.2f} |")
    return lines


def hand_table(rows):
    lines = ["| Corner | Resistances | Source far-end drop, hand / simulated (mV) "
             "| Drain far-end drop, hand / simulated (mV) | On-current change, hand resistances / end-fed (%) |",
             "|---|---|---|---|---|"]
    for row in rows:
        cells = [f"{row['hand'][strip][0] * 1e3:.3f} / {row['hand'][strip][1] * 1e3:.3f}" for strip in ("source", "drain")]
        lines.append(f"| {row['corner']} | {row['set']} | {cells[0]} | {cells[1]} "
                     f"| {row['on_equivalent_percent']:+.2f} / {row['on_change_percent']:+.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the end-fed strip benches and tabulate them")
    parser.add_argument("--out", default="build/strip")
    parser.add_argument("--slices", type=int, default=deck.DEFAULT_SLICES)
    parser.add_argument("--contacted", type=float, default=1.5, help="contacted length at the strip end (um)")
    parser.add_argument("--time-step", type=float, default=deck.TIME_STEP, help="largest transient step (s)")
    parser.add_argument("--corners", nargs="+", default=list(deck.CORNERS), choices=list(deck.CORNERS))
    parser.add_argument("--sets", nargs="+", default=["typical", "high", "itf"], choices=["typical", "high", "itf"])
    args = parser.parse_args(argv)
    folder = Path(args.out)

    try:
        sets = kit.resistance_sets()
        geometry = deck.Geometry.from_rules(contacted=args.contacted)
        jobs = [(corner, sets[name]) for corner in args.corners for name in args.sets]
        for corner, sheets in jobs:
            print(f"queued {corner} {sheets.name}: Activ {sheets.activ:g} ohm/sq, poly {sheets.poly:g} ohm/sq, "
                  f"contact {sheets.contact:g} ohm, {args.contacted:g} um contacted, {args.slices} slices, "
                  f"step {args.time_step:g} s", flush=True)
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            futures = [pool.submit(run_one, corner, sheets, folder, args.slices, geometry, args.time_step) for corner, sheets in jobs]
            rows = []
            for future in futures:
                rows.append(future.result())
                print(f"done {rows[-1]['corner']} {rows[-1]['set']}", flush=True)
    except (deck.DeckError, kit.KitError, simulate.SimulationError, StripError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    over = [f"{row['corner']} {row['set']}" for row in rows if exceeds(row)]
    verdict = (f"over {LIMIT_SWING_MV:g} mV of swing or {LIMIT_DELAY_PERCENT:g} % of delay in: {', '.join(over)}"
               if over else f"within {LIMIT_SWING_MV:g} mV of swing and {LIMIT_DELAY_PERCENT:g} % of delay everywhere")
    text = "\n".join(table(rows) + [""] + hand_table(rows) + ["", f"End-fed strip cost {verdict}", ""])
    (folder / "results.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
