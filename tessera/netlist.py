# CDL subcircuit reader

import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTOR_MODELS = {"rppd": "rppd", "rhigh": "rhigh"}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
NUMBER = re.compile(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([a-zA-Z]*)\Z")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nodes: tuple
    w: float
    l: float
    m: int = 1
    ng: int = 1

    @property
    def total_width(self):
        return self.w * self.m


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)


def micrometres(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{where}: {text!r} is not a number")
    value, unit = match.groups()
    unit = unit.lower()
    if unit not in SCALE:
        raise ValueError(f"{where}: unit {unit!r} of {text!r} is not known")
    return float(value) * SCALE[unit]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def device(fields, where):
    positional = [item for item in fields if "=" not in item]
    params = dict(item.split("=", 1) for item in fields if "=" in item)
    name, model = positional[0], positional[-1].lower()
    nodes = tuple(positional[1:-1])
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"{where}: {name} has no {key}")
    w, l = (micrometres(params[key], where) for key in ("w", "l"))
    count = {key: int(round(micrometres(params.get(key, "1"), where))) for key in ("m", "ng")}
    if model in MOS_MODELS:
        if len(nodes) != 4:
            raise ValueError(f"{where}: {name} needs drain, gate, source and bulk")
        return Device(name, MOS_MODELS[model], nodes, w, l, count["m"], count["ng"])
    if model in RESISTOR_MODELS:
        if len(nodes) != 3:
            raise ValueError(f"{where}: {name} needs two ends and a body node")
        return Device(name, RESISTOR_MODELS[model], nodes, w, l, count["m"])
    raise ValueError(f"{where}: {name} has the model {model}, which the layout cannot draw")


def read_subcircuit(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error
    found, inside = None, False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ValueError(f"{path}: .subckt {fields[1]} inside {found.name}")
            if fields[1] == name:
                found, inside = Subcircuit(name, fields[2:]), True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword[0] in "xm":
            found.devices.append(device(fields, f"{path}: {name}"))
        elif inside:
            raise ValueError(f"{path}: {name}: cannot read {line!r}")
    if found is None:
        raise ValueError(f"{path}: no .subckt {name}")
    if not found.devices:
        raise ValueError(f"{path}: {name} has no devices")
    return found
