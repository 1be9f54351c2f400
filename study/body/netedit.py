# Extracted netlist editor

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS = "sg13_lv_nmos"
RESISTOR = "rppd"
ROLES = ("top", "middle", "bottom", "tail")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\Z", re.IGNORECASE)

# rppd of 1 kohm at res_typ: 0.5 um wide, the kit model's head resistance included
TAIL_RESISTOR = {"w": 0.5e-6, "l": 1.69e-6}


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def spice(value):
    return f"{value:.6g}"


@dataclass
class Element:
    name: str
    nodes: list
    model: str | None = None
    params: dict = field(default_factory=dict)
    value: float | None = None

    @property
    def kind(self):
        return self.name[0].upper()

    def line(self):
        parts = [self.name] + self.nodes
        if self.model:
            parts.append(self.model)
            parts += [f"{key}={text}" for key, text in self.params.items()]
        else:
            parts.append(spice(self.value))
        return " ".join(parts)


@dataclass
class Netlist:
    name: str
    ports: list
    elements: list
    notes: list = field(default_factory=list)

    def devices(self, model=MOS):
        return [element for element in self.elements if element.kind == "X" and element.model == model]

    def nets(self):
        found = set()
        for element in self.elements:
            found.update(element.nodes)
        return found

    def text(self):
        lines = [f"* {self.name}, edited from an extracted netlist"]
        lines += [f"* {note}" for note in self.notes]
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines += [element.line() for element in self.elements]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def parse_element(fields, where):
    name = fields[0]
    kind = name[0].upper()
    if kind == "X":
        first = next((index for index, item in enumerate(fields) if "=" in item), len(fields))
        positional, keyed = fields[1:first], fields[first:]
        if len(positional) < 2 or any("=" not in item for item in keyed):
            raise NetlistError(f"{where}: cannot read the instance {' '.join(fields)!r}")
        params = {}
        for item in keyed:
            key, _, text = item.partition("=")
            if not key or not text:
                raise NetlistError(f"{where}: cannot read the parameter {item!r}")
            number(text)
            params[key.lower()] = text
        element = Element(name, positional[:-1], positional[-1], params)
        if element.model == MOS:
            if len(element.nodes) != 4 or "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: {name} is not a four-terminal device with w and l")
        elif element.model == RESISTOR:
            if len(element.nodes) != 3 or "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: {name} is not an rppd with w and l")
        else:
            raise NetlistError(f"{where}: {name} uses the unknown model {element.model!r}")
        return element
    if kind in "CR":
        if len(fields) != 4:
            raise NetlistError(f"{where}: cannot read {' '.join(fields)!r}")
        return Element(name, fields[1:3], value=number(fields[3]))
    raise NetlistError(f"{where}: unknown element {name!r}")


def parse(text, source="netlist"):
    # Join continuation lines
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number_}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            lines.append((number_, stripped))

    # Read the one subcircuit
    name, ports, elements, ended = None, None, [], False
    for number_, line in lines:
        where = f"{source}:{number_}"
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{where}: a second subcircuit")
            if len(fields) < 3:
                raise NetlistError(f"{where}: subcircuit without ports")
            name, ports = fields[1], fields[2:]
        elif keyword == ".ends":
            if name is None or ended:
                raise NetlistError(f"{where}: .ends without its .subckt")
            ended = True
        elif name is None or ended:
            raise NetlistError(f"{where}: {fields[0]!r} outside the subcircuit")
        else:
            elements.append(parse_element(fields, where))
    if name is None:
        raise NetlistError(f"{source}: no subcircuit")
    if not ended:
        raise NetlistError(f"{source}: the subcircuit {name} has no .ends")
    netlist = Netlist(name, ports, elements)
    if not netlist.devices():
        raise NetlistError(f"{source}: no {MOS} device")
    names = [element.name.lower() for element in elements]
    repeated = sorted({item for item in names if names.count(item) > 1})
    if repeated:
        raise NetlistError(f"{source}: elements {repeated} appear more than once")
    return netlist


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, str(path))


def ends(device):
    return device.nodes[0], device.nodes[2]


def classify(netlist, vdd="VDD", vss="VSS", bias="VBN"):
    """Role of every tree and tail device, found from the top of the tree down."""
    devices = netlist.devices()
    loads = netlist.devices(RESISTOR)
    load_nets = {node for load in loads for node in load.nodes[:2]}
    roles, levels = {}, {}

    # Tail fingers take VBN on the gate
    tails = [device for device in devices if device.nodes[1] == bias]
    if not tails:
        raise NetlistError(f"{netlist.name}: no device has its gate on {bias}")
    tree = {node for device in devices if device not in tails for node in ends(device)}
    drains = {node for device in tails for node in ends(device) if node != vss and node in tree}
    if len(drains) != 1:
        raise NetlistError(f"{netlist.name}: the tail fingers drain into {sorted(drains)}, not one net")
    for device in tails:
        roles[device.name] = "tail"

    # Outputs are the load ends that tree devices drain into
    outputs = sorted({node for device in devices if device not in tails
                      for node in ends(device) if node in load_nets and node not in (vdd, vss)})
    if len(outputs) != 2:
        raise NetlistError(f"{netlist.name}: tree devices reach the loads at {outputs}, not two outputs")

    # Walk down from the outputs
    upper = set(outputs)
    for role in ("top", "middle", "bottom"):
        found = [device for device in devices if device.name not in roles
                 and any(node in upper for node in ends(device))]
        lower = {node for device in found for node in ends(device) if node not in upper}
        for device in found:
            roles[device.name] = role
        levels[role] = sorted(lower)
        upper = lower
        if not found:
            break
    left = [device.name for device in devices if device.name not in roles]
    if left:
        raise NetlistError(f"{netlist.name}: devices {left} belong to no level")
    return roles, outputs, levels, drains.pop()


def junction(area, perimeter, width, new_width, where):
    """Scale a junction whose perimeter is k widths plus two ends."""
    if area <= 0 or width <= 0:
        return area, perimeter
    extent = area / width
    count = (perimeter - 2 * extent) / width
    if abs(count - round(count)) > 0.02 or round(count) not in (0, 1, 2):
        raise NetlistError(f"{where}: perimeter {perimeter:.4g} is not a whole number of widths plus two ends")
    return extent * new_width, round(count) * new_width + 2 * extent


def resize(netlist, widths):
    """Give each role's devices a new total width, with junctions scaled to match."""
    unknown = sorted(set(widths) - set(ROLES))
    if unknown:
        raise NetlistError(f"unknown roles {unknown}")
    roles = classify(netlist)[0]
    fingers = sum(1 for role in roles.values() if role == "tail")
    for device in netlist.devices():
        role = roles[device.name]
        if role not in widths:
            continue
        # The tail width is the sum of its fingers
        target = widths[role] / fingers if role == "tail" else widths[role]
        if target <= 0:
            raise NetlistError(f"{device.name}: width {target} um is not positive")
        width = number(device.params["w"])
        new = target * 1e-6
        params = device.params
        for area_key, perimeter_key in (("ad", "pd"), ("as", "ps")):
            if area_key in params and perimeter_key in params:
                area, perimeter = junction(number(params[area_key]), number(params[perimeter_key]), width, new,
                                           device.name)
                params[area_key], params[perimeter_key] = spice(area), spice(perimeter)
        params["w"] = spice(new)
    listed = ", ".join(f"{role} {value:g} um" for role, value in widths.items())
    netlist.notes.append(f"widths: {listed}; junctions scaled, wiring capacitance as drawn")
    return netlist


def free_name(netlist, base):
    taken = {net.lower() for net in netlist.nets()} | {element.name.lower() for element in netlist.elements}
    name, index = base, 1
    while name.lower() in taken:
        name, index = f"{base}{index}", index + 1
    return name


def degenerate(netlist, ideal=None, vss="VSS"):
    """Put a resistor between the tail fingers and VSS: rppd by default, or an ideal one in ohms."""
    roles, _, _, _ = classify(netlist)
    tails = [device for device in netlist.devices() if roles[device.name] == "tail"]
    if not all(vss in ends(device) for device in tails):
        raise NetlistError(f"{netlist.name}: a tail finger does not reach {vss}; the tail has a resistor already")
    node = free_name(netlist, "tail_source")
    for device in tails:
        for index in (0, 2):
            if device.nodes[index] == vss:
                device.nodes[index] = node
    if ideal is None:
        params = {key: spice(value) for key, value in TAIL_RESISTOR.items()}
        element = Element(free_name(netlist, "XRTAIL"), [node, vss, vss], RESISTOR, params)
        netlist.notes.append(f"tail resistor: rppd w={params['w']} l={params['l']} to {vss}")
    else:
        if ideal <= 0:
            raise NetlistError(f"tail resistor {ideal} ohm is not positive")
        element = Element(free_name(netlist, "RTAIL"), [node, vss], value=ideal)
        netlist.notes.append(f"tail resistor: ideal {ideal:g} ohm")
    netlist.elements.append(element)
    return netlist


def two_level(netlist, vdd="VDD", vss="VSS"):
    """Drop the bottom pair and the branch it keeps off, joining the on branch to the tail."""
    roles, _, levels, tail_net = classify(netlist)
    bottom = [device for device in netlist.devices() if roles[device.name] == "bottom"]
    if len(bottom) != 2:
        raise NetlistError(f"{netlist.name}: {len(bottom)} bottom devices, not one pair")
    on = [device for device in bottom if device.nodes[1] == vdd]
    off = [device for device in bottom if device.nodes[1] == vss]
    if len(on) != 1 or len(off) != 1:
        raise NetlistError(f"{netlist.name}: the bottom pair is not tied to {vdd} and {vss}, so a level is in use")
    kept = next(node for node in ends(on[0]) if node != tail_net)
    dropped = next(node for node in ends(off[0]) if node != tail_net)

    # Find the branch above the off bottom device
    middle = [device for device in netlist.devices()
              if roles[device.name] == "middle" and dropped in ends(device)]
    pair_nets = {node for device in middle for node in ends(device) if node != dropped}
    top = [device for device in netlist.devices()
           if roles[device.name] == "top" and any(node in pair_nets for node in ends(device))]
    removed = {device.name for device in bottom + middle + top}
    removed_nets = {dropped} | pair_nets

    # Rewire what stays
    kept_elements, moved, dropped_caps = [], 0, 0
    for element in netlist.elements:
        if element.name in removed:
            continue
        element.nodes = [tail_net if node == kept else node for node in element.nodes]
        if element.kind == "C":
            gone = [node in removed_nets for node in element.nodes]
            if all(gone) or element.nodes[0] == element.nodes[1]:
                dropped_caps += 1
                continue
            if any(gone):
                element.nodes = [vss if node in removed_nets else node for node in element.nodes]
                moved += 1
        elif any(node in removed_nets for node in element.nodes):
            raise NetlistError(f"{netlist.name}: {element.name} still reaches the removed branch")
        kept_elements.append(element)
    netlist.elements = kept_elements
    netlist.notes.append(f"two-level stage: bottom pair and branch {dropped} removed, {kept} joined to {tail_net}; "
                         f"{moved} wiring capacitors to removed nets moved to {vss}, {dropped_caps} dropped")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.body.netedit")
    parser.add_argument("netlist", help="extracted CELL.spice")
    parser.add_argument("-o", "--out", required=True, help="edited netlist")
    parser.add_argument("--name", help="new subcircuit name")
    for role in ROLES:
        parser.add_argument(f"--{role}", type=float, metavar="UM", help=f"total width of each {role} device")
    parser.add_argument("--tail-resistor", choices=("rppd", "ideal"), help="resistor under the tail")
    parser.add_argument("--ohms", type=float, default=1e3, help="value of an ideal tail resistor")
    parser.add_argument("--two-level", action="store_true", help="remove the bottom level")
    args = parser.parse_args(argv)
    try:
        netlist = read(args.netlist)
        if args.two_level:
            two_level(netlist)
        widths = {role: getattr(args, role) for role in ROLES if getattr(args, role) is not None}
        if widths:
            resize(netlist, widths)
        if args.tail_resistor:
            degenerate(netlist, args.ohms if args.tail_resistor == "ideal" else None)
        if args.name:
            netlist.name = args.name
    except NetlistError as error:
        print(f"netedit: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(netlist.text())
    print(f"netedit: {args.netlist} -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
