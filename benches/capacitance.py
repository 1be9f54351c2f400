#!/usr/bin/env python3
# Capacitance breakdown of the universal body
import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tessera.toml"
CELL = "tessera_mux2_1"
REPLICA = "tessera_buf_1"
INPUTS = ("A0", "A1", "S")
PORTS = ("A0", "A0_N", "A1", "A1_N", "S", "S_N", "Y", "Y_N", "VBN", "VDD", "VSS")
PAIRS = (("Y", "Y_N"), ("A0", "A0_N"), ("A1", "A1_N"), ("S", "S_N"))
SWING = 0.33
FREQUENCY = 10e6
CORNER = dict(process="tt", res="typ", temp=25, vdd=1.2)
COMMAND = "python3 benches/capacitance.py --out doc/capacitance.rst"

# Operating points, each with one pair balanced at mid-swing (None) and the
# others steered so that the balanced pair carries the tail current
POINTS = {
    "a0": {"A0": None, "A1": 0, "S": 0},
    "a1": {"A0": 0, "A1": None, "S": 1},
    "s": {"A0": 1, "A1": 0, "S": None},
}

# Measurements: the operating point, the pair driven by the AC current, and
# whether one load copy hangs on Y
MEASUREMENTS = {
    "y_bare": ("a0", ("Y", "Y_N"), False),
    "y": ("a0", ("Y", "Y_N"), True),
    "a0": ("a0", ("A0", "A0_N"), True),
    "a1": ("a1", ("A1", "A1_N"), True),
    "s": ("s", ("S", "S_N"), True),
}
SOURCE = {"Y": "y", "A0": "a0", "A1": "a1", "S": "s"}

# Operating-point capacitances read from every device (PSP names)
DEVICE_VALUES = ("cgg", "cgsol", "cgdol", "cdd", "css", "cjd", "cjs")

DEVICE = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos (.*)$")
RESISTOR = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) rppd (.*)$")
CAPACITOR = re.compile(r"^(Cw\w*) (\S+) (\S+) (\S+)$")
FLOAT = re.compile(r"^(Rfloat\w*) (\S+) 0 (\S+)$")


class BenchError(Exception):
    pass


def value(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise BenchError(f"not a value: {text!r}")
    try:
        number = float(match.group(1)) * units.get(match.group(2), 1)
    except ValueError:
        raise BenchError(f"not a value: {text!r}") from None
    if not math.isfinite(number):
        raise BenchError(f"not a finite value: {text!r}")
    return number


def parse_netlist(text, name=CELL):
    devices, resistors, capacitors = [], [], []
    inside = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".subckt"):
            fields = line.split()
            if fields[1] != name:
                raise BenchError(f"netlist holds {fields[1]}, not {name}")
            if tuple(fields[2:]) != PORTS and name == CELL:
                raise BenchError(f"{name} ports are {fields[2:]}, not {list(PORTS)}")
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif not inside:
            raise BenchError(f"line outside the subcircuit: {line!r}")
        elif match := DEVICE.match(line):
            devices.append(dict(name=match.group(1).lower(), drain=match.group(2), gate=match.group(3),
                                source=match.group(4)))
        elif match := RESISTOR.match(line):
            sizes = dict(part.split("=", 1) for part in match.group(5).split())
            resistors.append(dict(name=match.group(1).lower(), ends=(match.group(2), match.group(3)),
                                  w=sizes.get("w"), l=sizes.get("l")))
        elif match := CAPACITOR.match(line):
            capacitors.append((match.group(2), match.group(3), value(match.group(4))))
        elif FLOAT.match(line):
            continue
        else:
            raise BenchError(f"unparsed netlist line: {line!r}")
    if not devices or not capacitors:
        raise BenchError(f"{name}: no devices or no wiring capacitors in the netlist")
    return dict(devices=devices, resistors=resistors, capacitors=capacitors)


def load_segment(netlist):
    # Take the size of the load segments, which must all be alike
    sizes = {(resistor["w"], resistor["l"]) for resistor in netlist["resistors"]
             if not any(end == "VSS" for end in resistor["ends"])}
    if len(sizes) != 1:
        raise BenchError(f"load segments differ or are missing: {sorted(sizes)}")
    count = sum(1 for resistor in netlist["resistors"] if not any(end == "VSS" for end in resistor["ends"]))
    if count % 2:
        raise BenchError(f"{count} load segments, not two equal chains")
    width, length = sizes.pop()
    return width, length, count // 2


def pins(point, pair_source):
    nodes = []
    for name in INPUTS:
        state = point[name]
        if state is None:
            nodes += pair_source(name)
        else:
            nodes += ["high", "low"] if state else ["low", "high"]
    return nodes


def deck(netlist, corner=CORNER, extra_netlist=(), extra_control=()):
    width, length, segments = load_segment(netlist)
    lines = [f"* capacitance breakdown of {CELL}",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".lib cornerRES.lib res_{corner['res']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']} swing={SWING:g} amplifier_gain=1e4",
             "", "* Supply and input levels",
             "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 {vdd-swing}", "vmid mid 0 {vdd-swing/2}",
             "", "* Replica bias, a stand-in for tessera_bias_1 as in the speed bench",
             f"xreplica vdd 0 replica_y replica_yn vbias vdd 0 {REPLICA}",
             "bamplifier amplifier 0 v=0.5*vdd+0.5*vdd*tanh(amplifier_gain*(v(replica_yn)-(vdd-swing)))",
             "rsettle amplifier vbias 1meg", "csettle vbias 0 1p", "ebuffer vbn 0 vbias 0 1"]

    # Place each measured cell at its operating point
    for name, (point, driven, loaded) in MEASUREMENTS.items():
        def pair_source(pin, name=name, driven=driven):
            if pin in driven:
                return [f"c_{name}_{pin.lower()}", f"c_{name}_{pin.lower()}_n"]
            return ["mid", "mid"]
        nodes = pins(POINTS[point], pair_source)
        lines += ["", f"* {name}: {CELL} balanced on {point.upper()}, AC into {driven[0]} and {driven[1]}",
                  f"xc_{name} {' '.join(nodes)} c_{name}_y c_{name}_y_n vbn vdd 0 {CELL}"]
        if driven[0] != "Y":
            # Bias a driven input pair through a high resistance, so the AC current charges only the pair
            lines += [f"rc_{name}_bias c_{name}_{driven[0].lower()} mid 1g",
                      f"rc_{name}_bias_n c_{name}_{driven[0].lower()}_n mid 1g"]
        if loaded:
            load = pins({"A0": None, "A1": 0, "S": 0}, lambda pin, name=name: [f"c_{name}_y", f"c_{name}_y_n"])
            lines.append(f"xc_{name}_load {' '.join(load)} c_{name}_load_y c_{name}_load_y_n vbn vdd 0 {CELL}")
        true, complement = (f"c_{name}_{pin.lower()}" for pin in driven)
        lines += [f"ic_{name}_ac 0 {true} dc 0 ac 1", f"ic_{name}_ac_n 0 {complement} dc 0 ac 1 180"]

    # Probe one load chain and one segment alone
    chain = ["vdd"] + [f"c_chain{index}" for index in range(1, segments)] + ["c_chain_end"]
    lines += ["", "* Load chain at half the swing, and one segment with its ends joined"]
    lines += [f"xc_chain{index} {chain[index - 1]} {chain[index]} 0 rppd w={width} l={length}"
              for index in range(1, segments + 1)]
    lines += ["vc_chain c_chain_end 0 {vdd-swing/2}",
              f"xc_segment c_segment c_segment 0 rppd w={width} l={length}",
              "vc_segment c_segment 0 dc {vdd-swing/2} ac 1"]
    lines += list(extra_netlist)

    control = ["", ".control", "set num_threads=1", "op",
               "let chain_current = i(vc_chain)",
               'echo "chain $&chain_current"']
    for name in MEASUREMENTS:
        for device in netlist["devices"]:
            for prefix, instance in (("device", f"xc_{name}"), ("load", f"xc_{name}_load")):
                if prefix == "load" and not MEASUREMENTS[name][2]:
                    continue
                values = " ".join(f"$&@n.{instance}.{device['name']}.nsg13_lv_nmos[{key}]" for key in DEVICE_VALUES)
                control.append(f'echo "{prefix} {name} {device["name"]} {values}"')
    control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name, (_, driven, _) in MEASUREMENTS.items():
        true, complement = (f"c_{name}_{pin.lower()}" for pin in driven)
        control += [f"let admittance_{name} = imag(1/v({true}))", f'echo "ac {name} $&admittance_{name}"',
                    f"let admittance_{name}_n = imag(-1/v({complement}))",
                    f'echo "ac {name}_n $&admittance_{name}_n"']
    control += ["let segment = imag(-i(vc_segment))", 'echo "ac segment $&segment"']
    control += list(extra_control)
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def simulate(text, folder, name="capacitance"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").exists():
        raise BenchError(f"no ngspice set-up at {models}; set PDK_ROOT")
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"capacitance: running ngspice on {folder / (name + '.sp')}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / (name + '.log')}")
    errors = [line for line in output.splitlines() if re.match(r"\s*Error", line)]
    if errors:
        raise BenchError(f"ngspice: {errors[0].strip()}")
    return output


def parse_output(text, netlist):
    devices = {}
    admittance = {}
    chain = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("device", "load", "ac", "chain"):
            continue
        try:
            start = {"device": 3, "load": 3, "ac": 2, "chain": 1}[fields[0]]
            numbers = [float(field) for field in fields[start:]]
        except ValueError:
            raise BenchError(f"garbled line {line!r}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"not a finite number in {line!r}")
        if fields[0] in ("device", "load"):
            if len(numbers) != len(DEVICE_VALUES):
                raise BenchError(f"garbled device line {line!r}")
            devices[(fields[0], fields[1], fields[2])] = dict(zip(DEVICE_VALUES, numbers))
        elif fields[0] == "ac":
            if len(fields) != 3:
                raise BenchError(f"garbled ac line {line!r}")
            admittance[fields[1]] = numbers[0] / (2 * math.pi * FREQUENCY)
        elif len(fields) == 2:
            chain = numbers[0]
        else:
            raise BenchError(f"garbled chain line {line!r}")

    # Check that every device and every measurement printed
    for name, (_, _, loaded) in MEASUREMENTS.items():
        for device in netlist["devices"]:
            for prefix in ("device", "load") if loaded else ("device",):
                if (prefix, name, device["name"]) not in devices:
                    raise BenchError(f"no {prefix} line for {device['name']} of {name}")
    missing = [name for name in [*MEASUREMENTS, *(f"{name}_n" for name in MEASUREMENTS), "segment"]
               if name not in admittance]
    if missing:
        raise BenchError(f"no ac line for {missing[0]}")
    if chain is None or chain <= 0:
        raise BenchError("no load chain current")
    return dict(devices=devices, admittance=admittance, load_ohm=SWING / 2 / chain)


def node_parts(netlist, values, node, complement):
    gate = junction = 0.0
    for device in netlist["devices"]:
        caps = values[device["name"]]
        if device["gate"] == node:
            gate += caps["cgg"] + caps["cgsol"] + caps["cgdol"]
        if device["drain"] == node:
            gate += caps["cdd"] + caps["cgdol"]
            junction += caps["cjd"]
        if device["source"] == node:
            gate += caps["css"] + caps["cgsol"]
            junction += caps["cjs"]
    wiring = coupling = 0.0
    for first, second, capacitance in netlist["capacitors"]:
        if node not in (first, second) or first == second:
            continue
        if {first, second} == {node, complement}:
            coupling += capacitance
        else:
            wiring += capacitance
    return dict(gate=gate, junction=junction, wiring=wiring, coupling=coupling)


def output_coupling(netlist, node):
    # Find the strongest wiring capacitor from the net to either output
    found = (0.0, "")
    for first, second, capacitance in netlist["capacitors"]:
        if node in (first, second) and {first, second} & {"Y", "Y_N"} and node not in ("Y", "Y_N"):
            found = max(found, (capacitance, second if first == node else first))
    return found


def breakdown(netlist, measured):
    width, length, segments = load_segment(netlist)
    result = {}
    for true, complement in PAIRS:
        name = SOURCE[true]
        own = {device["name"]: measured["devices"][("device", name, device["name"])] for device in netlist["devices"]}
        for node, other in ((true, complement), (complement, true)):
            parts = node_parts(netlist, own, node, other)
            parts["outputs"] = output_coupling(netlist, node)
            parts["delay"] = parts["gate"] + parts["junction"] + parts["wiring"] + 2 * parts["coupling"]
            if true == "Y":
                # One load copy takes the net on its A0 pair
                load = {device["name"]: measured["devices"][("load", name, device["name"])]
                        for device in netlist["devices"]}
                pin, pin_other = ("A0", "A0_N") if node == "Y" else ("A0_N", "A0")
                fanout = node_parts(netlist, load, pin, pin_other)
                parts["fanout"] = fanout["gate"] + fanout["junction"] + fanout["wiring"] + 2 * fanout["coupling"]
                # The load's body is a distributed line, so half of it counts
                parts["resistor"] = segments * measured["admittance"]["segment"] / 2
                parts["delay"] += parts["resistor"]
                parts["loaded"] = parts["delay"] + parts["fanout"]
            result[node] = parts
        result[true]["measured"] = measured["admittance"][name]
        result[complement]["measured"] = measured["admittance"][f"{name}_n"]
    result["Y"]["measured_bare"] = measured["admittance"]["y_bare"]
    result["Y_N"]["measured_bare"] = measured["admittance"]["y_bare_n"]
    result["load_ohm"] = measured["load_ohm"]
    result["segment"] = (width, length, segments)
    return result


def femto(number):
    return f"{number * 1e15:.2f}"


def table(rows, columns):
    widths = [max(len(row[index]) for row in rows + [columns]) for index in range(len(columns))]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(columns), rule] + [line(row) for row in rows] + [rule])


def render(result, corner=CORNER, command=COMMAND):
    width, length, segments = result["segment"]
    y, y_n = result["Y"], result["Y_N"]
    tau = result["load_ohm"] * y["loaded"]
    text = [
        ".. Generated by benches/capacitance.py. Do not edit.",
        "",
        "Capacitance of the universal body",
        "=================================",
        "",
        "An MCML stage switches in about 0.69 R C, with R the load resistance and C the whole capacitance "
        "of its output net, so the capacitance of each signal net sets the speed of the body. This page "
        f"breaks it down for {CELL} as it is drawn now. The cell is extracted by ``signoff extract`` and "
        f"simulated at {corner['process']}, {corner['vdd']} V and {corner['temp']} °C with res_{corner['res']}, "
        f"biased by the replica stand-in of the speed bench at a regulated swing of {SWING} V. Each pair is "
        "read where it is balanced at mid-swing and steers the tail current, because that is where its "
        "zero crossing falls. To make the page again, run this from the project's root::",
        "",
        f"    {command}",
        "",
        "The gate part is the MOS capacitance of the PSP model at the operating point, intrinsic and "
        "overlap. For a gate pin it is the whole gate capacitance, and for a drain or source it is the "
        "channel and overlap capacitance to the device's own gate. The junction part is the drain or "
        "source junction at its bias. Wiring sums the extracted Cw capacitors from the net to every net "
        "but its complement. The complement coupling is the Cw capacitor between X and X_N. Because the "
        "two nets of a pair move in opposite directions, this coupling counts twice in delay, and the "
        "totals take it twice.",
        "",
        "The in-circuit row comes from a second simulation, in which an AC current is driven into the "
        f"pair in opposite phase at {FREQUENCY / 1e6:g} MHz. It adds the Miller part, which the totals "
        "leave out. A net that couples to the output of the opposite sense, through a gate-drain "
        "overlap or a wire, is multiplied by the gain of the pair as well.",
        "",
        "Outputs",
        "-------",
        "",
        f"Each output carries the drains of four top devices, its wiring and the body of its load, "
        f"{segments} rppd segments of {value(width) * 1e6:g} µm by {value(length) * 1e6:g} µm. The load body is a distributed line, so half "
        f"of it counts. One load is one {CELL} that takes the output on its A0 pair, with that pair's "
        f"wiring and complement coupling. The load resistance at the operating point is "
        f"{result['load_ohm'] / 1e3:.2f} kΩ, so a stage at a fanout of one has a time constant of "
        f"{tau * 1e12:.0f} ps and a delay of about {0.69 * tau * 1e12:.0f} ps.",
        "",
    ]
    rows = [
        ["gate", femto(y["gate"]), femto(y_n["gate"])],
        ["junction", femto(y["junction"]), femto(y_n["junction"])],
        ["wiring", femto(y["wiring"]), femto(y_n["wiring"])],
        ["complement coupling", femto(y["coupling"]), femto(y_n["coupling"])],
        ["load body, half", femto(y["resistor"]), femto(y_n["resistor"])],
        ["total, bare", femto(y["delay"]), femto(y_n["delay"])],
        ["one load", femto(y["fanout"]), femto(y_n["fanout"])],
        ["total, one load", femto(y["loaded"]), femto(y_n["loaded"])],
        ["in circuit, bare", femto(y["measured_bare"]), femto(y_n["measured_bare"])],
        ["in circuit, one load", femto(y["measured"]), femto(y_n["measured"])],
    ]
    text += [table(rows, ["Part (fF)", "Y", "Y_N"]), ""]
    notes = {
        "A0": "A0 drives the gates of one top pair. It is read with S low, so its pair steers the tail "
              "current and its drains swing.",
        "A1": "A1 drives the gates of the second top pair and is read with S high.",
        "S": "S drives the middle pair. It is read with A0 high and A1 low, so the common sources of the top "
             "pairs move with it.",
    }
    for true, complement in PAIRS[1:]:
        first, second = result[true], result[complement]
        heading = f"Input pair {true} and {complement}"
        text += [heading, "-" * len(heading), "", notes[true]]
        couplings = sorted(((first["outputs"][0], true), (second["outputs"][0], complement)), reverse=True)
        strongest, node = couplings[0]
        if strongest > 0:
            output = result[node]["outputs"][1]
            text[-1] += (f" The largest coupling of the pair to an output is from {node} to {output} "
                         f"({femto(strongest)} fF).")
        else:
            text[-1] += " The pair has no extracted coupling to either output."
        text.append("")
        rows = [
            ["gate", femto(first["gate"]), femto(second["gate"])],
            ["junction", femto(first["junction"]), femto(second["junction"])],
            ["wiring", femto(first["wiring"]), femto(second["wiring"])],
            ["complement coupling", femto(first["coupling"]), femto(second["coupling"])],
            ["total", femto(first["delay"]), femto(second["delay"])],
            ["in circuit", femto(first["measured"]), femto(second["measured"])],
        ]
        text += [table(rows, ["Part (fF)", true, complement]), ""]
    # Wrap the paragraphs, which are the long lines
    return "\n".join(textwrap.fill(line, 78) if len(line) > 78 and not line.startswith(("=", " ")) else line
                     for line in text)


def extract(work):
    folder = Path(work) / "extracted"
    print(f"capacitance: extracting {CELL} and {REPLICA} into {folder}")
    result = subprocess.run(["signoff", "extract", "-j", "3", "--out", str(Path(work) / "extract"), "--to", str(folder),
                             CONFIG, CELL, REPLICA], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"signoff extract failed: {(result.stdout + result.stderr).strip()[-400:]}")
    for name in (CELL, REPLICA):
        if not (folder / f"{name}.spice").exists():
            raise BenchError(f"signoff extract wrote no netlist for {name}")
    return folder


def measure(netlists, work, corner=CORNER):
    netlists = Path(netlists)
    netlist = parse_netlist((netlists / f"{CELL}.spice").read_text())
    includes = [f".include {(netlists / f'{name}.spice').resolve()}" for name in (CELL, REPLICA)]
    output = simulate(deck(netlist, corner, extra_netlist=["", *includes]), work)
    return breakdown(netlist, parse_output(output, netlist))


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance breakdown of tessera_mux2_1")
    parser.add_argument("--out", type=Path, help="report to write (default: print it)")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "capacitance", help="scratch folder")
    parser.add_argument("--netlists", type=Path, help="folder with extracted netlists (default: extract again)")
    args = parser.parse_args(argv)
    try:
        netlists = args.netlists or extract(args.work)
        command = shlex.join(["python3", "benches/capacitance.py", *(sys.argv[1:] if argv is None else argv)])
        text = render(measure(netlists, args.work), command=command)
    except (OSError, BenchError) as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    if args.out:
        args.out.write_text(text, encoding="utf-8")
        print(f"capacitance: wrote {args.out}")
    else:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
