# Regulated swing that the body needs at each sign-off corner

import argparse
import itertools
import re
import sys

from study.bias import simulate

STEERING = simulate.ROOT / "benches" / "steering.sp"
EXTRACTED = simulate.ROOT / "build" / "extracted"
# Cells with an extracted netlist; tessera_and2_1 and tessera_xor2_1 have none there and are left out
CELLS = ("tessera_buf_1", "tessera_mux2_1", "tessera_maj3_1", "tessera_ao21_1", "tessera_latch_1")
SWINGS = (0.29, 0.31, 0.33)
ERROR_MV = -10
LEAST = 0.25


def deck(corner, temp, swing):
    process, resistors, vdd = simulate.SIGNOFF[corner]
    kept = [line for line in STEERING.read_text().splitlines()[1:] if not re.search(r"(and2|xor2)_", line)]
    kept = [re.sub(r"^\.param swing=.*", f".param swing={swing}", line) for line in kept]
    netlists = []
    for cell in CELLS:
        path = EXTRACTED / f"{cell}.spice"
        if not path.exists():
            raise simulate.SimulationError(f"no {path}; run signoff extract first")
        netlists.append(path.read_text())
    return "\n".join([f"* steering need, {corner} {temp} C, swing {swing}",
                      *simulate.header(process, resistors, temp), f".param vdd={vdd}",
                      f".param vbn_error_mv={ERROR_MV}", *netlists, *kept]) + "\n"


def worst(output):
    least = None
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["vector"]:
            swing = abs(float(fields[3]) - float(fields[4]))
            least = swing if least is None else min(least, swing)
    if least is None:
        raise simulate.SimulationError("no vector lines")
    return least


def run(corner, temp, swing):
    tag = f"{corner}_{temp}_{swing}"
    print(f"need: {tag}", flush=True)
    output = simulate.run(deck(corner, temp, swing), simulate.RUNS / "need" / tag, expect=("vector",))
    return corner, temp, swing, worst(output)


def needed(points):
    """Regulated swing at which the worst vector reaches LEAST, by linear interpolation."""
    points = sorted(points)
    for (low, low_worst), (high, high_worst) in zip(points, points[1:]):
        if low_worst <= LEAST <= high_worst:
            return low + (LEAST - low_worst) * (high - low) / (high_worst - low_worst)
    low, low_worst = points[0]
    if low_worst > LEAST:
        return None
    raise simulate.SimulationError(f"the worst swing stays under {LEAST} V up to {points[-1][0]} V")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.bias.need")
    parser.parse_args(argv)
    jobs = list(itertools.product(simulate.SIGNOFF, simulate.TEMPERATURES, SWINGS))
    results = simulate.parallel(run, jobs)
    rows = ["| Corner | Temperature (°C) | " + " | ".join(f"Worst at {swing} V (V)" for swing in SWINGS)
            + " | Regulated swing needed (V) |", "|---|---|" + "---|" * (len(SWINGS) + 1)]
    for corner, temp in itertools.product(simulate.SIGNOFF, simulate.TEMPERATURES):
        points = [(swing, least) for c, t, swing, least in results if (c, t) == (corner, temp)]
        need = needed(points)
        text = f"under {SWINGS[0]}" if need is None else f"{need:.3f}"
        rows.append(f"| {corner} | {temp} | " + " | ".join(f"{least:.4f}" for _, least in sorted(points))
                    + f" | {text} |")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
