# Body candidates built from extracted netlists

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from study.body import netedit
from tessera.cells import cell as table_cell
from tessera.programs import Expression, truth_function

FUNCTIONS = ("tessera_buf_1", "tessera_mux2_1", "tessera_maj3_1", "tessera_ao21_1", "tessera_latch_1")
LOAD_SEGMENT = {"w": "0.5u", "l": "4.6u", "count": 3}
TAIL_FINGERS = 2
TAIL_FINGER = {"w": "4u", "l": "0.5u"}


@dataclass(frozen=True)
class Candidate:
    name: str
    title: str
    levels: int
    widths: dict = field(default_factory=dict)
    tail_resistor: bool = False
    swing: float = 0.30
    # A candidate that is drawn already is simulated from its own extraction, unedited
    extracted: str | None = None
    tail_length: float = netedit.TAIL_RESISTOR["l"]


CANDIDATES = {
    "drawn": Candidate("drawn", "drawn body, 4 um tree", 3),
    "wide": Candidate("wide", "three levels, top and middle 6 um, 1 kohm tail, 0.33 V", 3,
                      {"top": 6.0, "middle": 6.0, "bottom": 4.0}, True, 0.33),
    "two": Candidate("two", "two cascaded two-level stages, 4 um", 2),
    "two_rt": Candidate("two_rt", "two cascaded two-level stages, 4 um, 1 kohm tail", 2, {}, True),
    "two_33": Candidate("two_33", "two cascaded two-level stages, 4 um, 0.33 V", 2, {}, False, 0.33),
    "two_rt_33": Candidate("two_rt_33", "two cascaded two-level stages, 4 um, 1 kohm tail, 0.33 V", 2, {}, True, 0.33),
    "wide_drawn": Candidate("wide_drawn", "the widened body as drawn (55 sites), its own extraction", 3,
                            {"top": 6.0, "middle": 6.0, "bottom": 4.0}, True, 0.33,
                            "build/study/extracted_wide", 1.75e-6),
}

# Two-level stage ports: Y = S ? A1 : A0
STAGE_PORTS = ("A0", "A0_N", "A1", "A1_N", "S", "S_N", "Y", "Y_N", "VBN", "VDD", "VSS")

# Stage wiring of each function on the two-stage body, as stage ports in STAGE_PORTS order (VBN VDD VSS added)
CASCADES = {
    "tessera_buf_1": [("xs", "A A_N VSS VSS VSS VDD Y Y_N")],
    "tessera_mux2_1": [("xs", "A0 A0_N A1 A1_N S S_N Y Y_N")],
    "tessera_maj3_1": [("xs1", "B B_N B_N B A A_N s s_N"), ("xs2", "A A_N C C_N s s_N Y Y_N")],
    "tessera_ao21_1": [("xs1", "VSS VDD A1 A1_N A2 A2_N s s_N"), ("xs2", "B1 B1_N VDD VSS s s_N Y Y_N")],
    "tessera_latch_1": [("xs", "Q Q_N D D_N GATE GATE_N Q Q_N")],
}
# Internal stage outputs and their functions, for the two-stage body
INTERNAL = {"tessera_maj3_1": ("s", "A ^ B"), "tessera_ao21_1": ("s", "A1 & A2")}


@dataclass
class Function:
    name: str
    subckt: str
    ports: list
    inputs: list
    outputs: tuple
    tails: list
    truth: object
    state: str | None = None
    internal: tuple | None = None

    def vectors(self):
        names = list(self.inputs) + ([self.state] if self.state else [])
        for bits in itertools.product((0, 1), repeat=len(names)):
            values = dict(zip(names, bits))
            # Start a latch against D: it must hold against D, or be written from the other state
            if self.state and values["D"] == values[self.state]:
                continue
            yield values

    def expected(self, values):
        return self.truth(values)


def definition(name):
    entry = table_cell(name)
    if entry.definition is None:
        raise ValueError(f"{name} has no program definition")
    return entry.definition


def function_record(name, subckt, ports, tails, internal=None):
    spec = definition(name)
    truth = truth_function(spec)
    return Function(name, subckt, list(ports), list(spec.inputs), tuple(spec.outputs), tails, truth,
                    spec.state, internal)


def tail_names(netlist):
    roles = netedit.classify(netlist)[0]
    return sorted(name.lower() for name, role in roles.items() if role == "tail")


def replica(candidate):
    """Replica stack: one load, one on device per level with its gate at VDD, the tail and its resistor."""
    widths = {"top": 4.0, "middle": 4.0, "bottom": 4.0, **candidate.widths}
    levels = ("top", "middle", "bottom")[:candidate.levels]
    lines = [f".subckt replica_{candidate.name} VDD OUT VBN VSS"]
    node = "VDD"
    for index in range(LOAD_SEGMENT["count"]):
        after = "OUT" if index == LOAD_SEGMENT["count"] - 1 else f"load{index}"
        lines.append(f"XL{index} {node} {after} VSS rppd w={LOAD_SEGMENT['w']} l={LOAD_SEGMENT['l']}")
        node = after
    for index, level in enumerate(levels):
        below = f"r{index}" if index < len(levels) - 1 else "t"
        lines.append(f"XD{index} {node} VDD {below} VSS sg13_lv_nmos w={widths[level]:g}u l=0.13u")
        node = below
    source = "tail_source" if candidate.tail_resistor else "VSS"
    for index in range(TAIL_FINGERS):
        lines.append(f"XT{index} t VBN {source} VSS sg13_lv_nmos w={TAIL_FINGER['w']} l={TAIL_FINGER['l']}")
    if candidate.tail_resistor:
        width = netedit.TAIL_RESISTOR["w"]
        lines.append(f"XRT tail_source VSS VSS rppd w={width:g} l={candidate.tail_length:g}")
    lines.append(f".ends replica_{candidate.name}")
    return "\n".join(lines) + "\n"


def edit(netlist, candidate):
    if candidate.extracted:
        return netlist
    if candidate.widths:
        netedit.resize(netlist, candidate.widths)
    if candidate.tail_resistor:
        netedit.degenerate(netlist)
    return netlist


def build(candidate, extracted, folder):
    """Write the candidate's netlists into folder; return the functions and the files to include."""
    extracted, folder = Path(candidate.extracted or extracted), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files, functions = [], {}
    if candidate.levels == 3:
        for name in FUNCTIONS:
            netlist = edit(netedit.read(extracted / f"{name}.spice"), candidate)
            netlist.name = f"{name}_{candidate.name}"
            path = folder / f"{netlist.name}.spice"
            path.write_text(netlist.text())
            files.append(path)
            functions[name] = function_record(name, netlist.name, netlist.ports, tail_names(netlist))
    else:
        source = netedit.read(extracted / "tessera_mux2_1.spice")
        # The link from stage one to stage two is not drawn: give it the wiring of the middle-level input column
        link = {net: sum(element.value for element in source.elements if element.kind == "C" and net in element.nodes)
                for net in ("S", "S_N")}
        stage = netedit.two_level(source)
        stage = edit(stage, candidate)
        if tuple(stage.ports) != STAGE_PORTS:
            raise netedit.NetlistError(f"stage ports {stage.ports} are not {STAGE_PORTS}")
        stage.name = f"stage_{candidate.name}"
        tails = tail_names(stage)
        path = folder / f"{stage.name}.spice"
        path.write_text(stage.text())
        files.append(path)
        for name in FUNCTIONS:
            ports = list(table_ports(name))
            subckt = f"{name}_{candidate.name}"
            lines = [f".subckt {subckt} {' '.join(ports)}"]
            stage_tails = []
            for instance, wiring in CASCADES[name]:
                lines.append(f"{instance} {wiring} VBN VDD VSS {stage.name}")
                stage_tails += [f"{instance}.{tail}" for tail in tails]
            if name in INTERNAL:
                net = INTERNAL[name][0]
                lines.append(f"CLINK {net} VSS {link['S']:.6g}")
                lines.append(f"CLINK_N {net}_N VSS {link['S_N']:.6g}")
            lines.append(f".ends {subckt}")
            path = folder / f"{subckt}.spice"
            path.write_text("\n".join(lines) + "\n")
            files.append(path)
            internal = INTERNAL.get(name)
            functions[name] = function_record(name, subckt, ports, stage_tails, internal)
    path = folder / f"replica_{candidate.name}.spice"
    path.write_text(replica(candidate))
    files.append(path)
    return functions, files


def table_ports(name):
    return [pin.name for pin in table_cell(name).pins]


def truth_of(text, values):
    return Expression(text)(values)
