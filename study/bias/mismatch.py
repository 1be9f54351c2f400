# Replica swing of tessera_bias_1 under device mismatch

import argparse
import statistics
import sys

from study.bias import devices, operating, simulate

SEEDS = range(1, 31)
CORNERS = (("tt", "typ", 25), ("ss", "wcs", 125), ("tt", "bcs", 125))


def only(deck, group):
    """Switch mismatch off (mm_ok=0) in every device of tessera_bias_1 outside the group."""
    names = {device["name"] for device in devices.devices() if not device["group"].startswith(group)}
    if len(names) == len(devices.devices()):
        raise simulate.SimulationError(f"no device group begins with {group!r}")
    inside = False
    lines = []
    for line in deck.splitlines():
        inside = (inside or line.startswith(".SUBCKT tessera_bias_1")) and not line.startswith(".ENDS")
        token = line.split()[0] if inside and line[:2] in ("XM", "XR") else ""
        original = token[1:] if token.startswith("XM") else token
        lines.append(line + " mm_ok=0" if original in names else line)
    return "\n".join(lines) + "\n"


def sample(process, resistors, temp, seed, group=None, repeat=0):
    tag = f"{process}_{resistors}_{temp}_seed{seed}" + (f"_{group.split()[0]}" if group else "")
    tag += f"_repeat{repeat}" if repeat else ""
    deck = operating.deck(process, resistors, temp).replace(
        "\n".join(simulate.header(process, resistors, temp)),
        "\n".join(simulate.header(process, resistors, temp, mismatch=True)))
    if group:
        deck = only(deck, group)
    output = simulate.run(deck, simulate.RUNS / "mismatch" / tag, seed=seed, expect=("point",))
    points = operating.parse(output)
    return process, resistors, temp, seed, points[simulate.SUPPLIES.index(simulate.PROCESSES[process])]["replica"]


def reproducible(process="tt", resistors="typ", temp=25, seeds=(1, 2)):
    """Run the first seed twice and the second once; the repeat must agree exactly and the seeds must differ."""
    first, second = seeds
    if first == second:
        raise simulate.SimulationError(f"two different seeds are needed, not {first} twice")
    jobs = [(process, resistors, temp, first, None, 0), (process, resistors, temp, first, None, 1),
            (process, resistors, temp, second, None, 0)]
    once, again, other = (result[-1] for result in simulate.parallel(sample, jobs))
    print(f"mismatch: seed {first} gives {once:.6f} V and {again:.6f} V, seed {second} gives {other:.6f} V", flush=True)
    if once != again:
        raise simulate.SimulationError(f"seed {first} is not reproducible: {once:.6f} V against {again:.6f} V")
    if once == other:
        raise simulate.SimulationError(f"seeds {first} and {second} give the same draw, {once:.6f} V")
    return once, again, other


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.bias.mismatch")
    parser.add_argument("--only", help="keep mismatch in the device group whose schematic comment begins so")
    parser.add_argument("--check-seeds", action="store_true",
                        help="only check that a seed repeats exactly and that two seeds differ")
    args = parser.parse_args(argv)
    if args.check_seeds:
        reproducible()
        print("mismatch: seeds reproducible")
        return 0
    jobs = [(*corner, seed, args.only) for corner in CORNERS for seed in SEEDS]
    print(f"mismatch: {len(jobs)} runs", flush=True)
    results = simulate.parallel(sample, jobs)
    rows = ["| Corner | Resistors | Temperature (°C) | Mean replica swing (V) | Sigma (mV) | Least (V) | Greatest (V) |",
            "|---|---|---|---|---|---|---|"]
    for process, resistors, temp in CORNERS:
        swings = [swing for p, r, t, _, swing in results if (p, r, t) == (process, resistors, temp)]
        if len(set(swings)) < 2:
            raise simulate.SimulationError(f"{process} {resistors} {temp}: the samples do not differ")
        rows.append(f"| {process} | {resistors} | {temp} | {statistics.mean(swings):.4f} "
                    f"| {1e3 * statistics.stdev(swings):.1f} | {min(swings):.4f} | {max(swings):.4f} |")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
