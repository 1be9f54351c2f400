# Headroom of the amplifier pair and leak of the start-up boost

import argparse
import itertools
import sys

from study.bias import simulate

PAIR = ("mar", "map")
BOOST = ("msb3", "mat")
MODELS = {"mar": "nmos", "map": "nmos", "msb3": "nmos", "mat": "nmos", "mlr": "pmos", "mlp": "pmos"}

# The kit wraps both polarities in an OSDI instance whose name begins with n
READ = 'echo "device {name} $&@n.xbias.x{name}.nsg13_lv_{mos}[ids] $&@n.xbias.x{name}.nsg13_lv_{mos}[vds] ' \
       '$&@n.xbias.x{name}.nsg13_lv_{mos}[vdss] $&@n.xbias.x{name}.nsg13_lv_{mos}[vgs]"'


def deck(process, resistors, temp, vdd):
    lines = [f"* tessera_bias_1 headroom at {process} {resistors} {temp} C", *simulate.header(process, resistors, temp),
             simulate.cells("tessera_bias_1", "tessera_buf_1"),
             f"vdd vdd 0 {vdd}", "xbias vbn vdd 0 tessera_bias_1",
             "vcell vdd cell 0", "xcell vdd 0 y yn vbn cell 0 tessera_buf_1", ".control", "op"]
    for name, mos in MODELS.items():
        lines.append(READ.format(name=name, mos=mos))
    return "\n".join(lines + ['echo "headroom done"', ".endc", ".end"]) + "\n"


def parse(output):
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["device"]:
            continue
        if len(fields) != 6:
            raise simulate.SimulationError(f"garbled device line {line!r}")
        found[fields[1]] = dict(zip(("ids", "vds", "vdss", "vgs"), (abs(float(value)) for value in fields[2:])))
    missing = set(MODELS) - set(found)
    if missing:
        raise simulate.SimulationError(f"no device line for {', '.join(sorted(missing))}")
    return found


def corner(name, temp):
    process, resistors, vdd = simulate.SIGNOFF[name]
    tag = f"{name}_{temp}"
    print(f"headroom: {tag}", flush=True)
    output = simulate.run(deck(process, resistors, temp, vdd), simulate.RUNS / "headroom" / tag,
                          expect=("headroom done",))
    return {"corner": name, "temp": temp, **summary(parse(output))}


def summary(found):
    margin = min(found[device]["vds"] - found[device]["vdss"] for device in PAIR)
    share = found["msb3"]["ids"] / found["mat"]["ids"]
    return {"margin": margin, "vds": found["map"]["vds"], "vdss": found["map"]["vdss"],
            "vsg": found["mlp"]["vgs"], "boost": found["msb3"]["ids"], "tail": found["mat"]["ids"], "share": share}


def table(results):
    rows = ["| Corner | Temperature (°C) | Pair VDS (V) | Pair vdss (V) | Least VDS − vdss (mV) | VSG of MLP (V) "
            "| MSB3 (µA) | MAT (µA) | MSB3 / MAT (%) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for item in results:
        rows.append(f"| {item['corner']} | {item['temp']} | {item['vds']:.3f} | {item['vdss']:.3f} "
                    f"| {1e3 * item['margin']:.0f} | {item['vsg']:.3f} | {1e6 * item['boost']:.3f} "
                    f"| {1e6 * item['tail']:.2f} | {100 * item['share']:.1f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.bias.headroom")
    parser.parse_args(argv)
    jobs = list(itertools.product(simulate.SIGNOFF, simulate.TEMPERATURES))
    results = simulate.parallel(corner, jobs)
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
