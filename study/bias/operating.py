# Operating point of tessera_bias_1 over every corner

import argparse
import itertools
import json
import sys

from study.bias import simulate

# A unit cell fully steered (A at VDD, A_N at 0 V) on the VBN of each bias cell, one per supply
INSTANCE = """
vdd{k} vdd{k} 0 {vdd}
xbias{k} vbn{k} vdd{k} 0 tessera_bias_1
vcell{k} vdd{k} cell{k} 0
xcell{k} vdd{k} 0 y{k} yn{k} vbn{k} cell{k} 0 tessera_buf_1
"""
READ = """let replica_{k} = v(vdd{k}) - v(xbias{k}.rep)
let reference_{k} = v(vdd{k}) - v(xbias{k}.ref)
let swing_{k} = v(y{k}) - v(yn{k})
let tail_{k} = i(vcell{k})
echo "point {k} $&replica_{k} $&reference_{k} $&swing_{k} $&tail_{k} $&v(vbn{k}) $&v(xbias{k}.xn) $&v(xbias{k}.sd) $&v(vdd{k})"
"""
FIELDS = ("replica", "reference", "swing", "tail", "vbn", "rectifier", "startup", "vdd")


def deck(process, resistors, temp):
    lines = ["* tessera_bias_1 operating point", *simulate.header(process, resistors, temp),
             simulate.cells("tessera_bias_1", "tessera_buf_1")]
    for k, vdd in enumerate(simulate.SUPPLIES):
        lines.append(INSTANCE.format(k=k, vdd=vdd))
    lines += [".control", "op"] + [READ.format(k=k) for k in range(len(simulate.SUPPLIES))] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output):
    points = []
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["point"]:
            continue
        if len(fields) != len(FIELDS) + 2:
            raise simulate.SimulationError(f"garbled point line {line!r}")
        points.append(dict(zip(FIELDS, map(float, fields[2:]))))
    if len(points) != len(simulate.SUPPLIES):
        raise simulate.SimulationError(f"{len(points)} point lines, expected {len(simulate.SUPPLIES)}")
    return points


def corner(process, resistors, temp):
    tag = f"{process}_{resistors}_{temp}"
    print(f"operating: {tag}", flush=True)
    output = simulate.run(deck(process, resistors, temp), simulate.RUNS / "operating" / tag, expect=("point",))
    return {"process": process, "resistors": resistors, "temp": temp, "points": parse(output)}


def table(results):
    rows = ["| Corner | Resistors | Temperature (°C) | Swing at 1.08 V (V) | Swing at 1.2 V (V) "
            "| Reference drop at 1.08 V (V) | Tail current at 1.08 V (µA) | Tail current at 1.2 V (µA) | VBN (V) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for item in results:
        low, high = item["points"]
        rows.append(f"| {item['process']} | {item['resistors']} | {item['temp']} | {low['swing']:.4f} | {high['swing']:.4f} "
                    f"| {low['reference']:.4f} | {low['tail'] * 1e6:.1f} | {high['tail'] * 1e6:.1f} "
                    f"| {low['vbn']:.3f} / {high['vbn']:.3f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.bias.operating")
    parser.add_argument("--json", help="write every figure here as well")
    args = parser.parse_args(argv)
    jobs = list(itertools.product(simulate.PROCESSES, simulate.RESISTORS, simulate.TEMPERATURES))
    results = simulate.parallel(corner, jobs)

    # Refuse a run whose start-up circuit is still injecting
    for item in results:
        for point in item["points"]:
            if point["startup"] < point["vdd"] - 0.2:
                raise simulate.SimulationError(f"{item['process']} {item['resistors']} {item['temp']} C: "
                                               f"start-up node at {point['startup']:.3f} V, still on")
    print(table(results))
    if args.json:
        with open(args.json, "w") as handle:
            json.dump(results, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
