# Cell table

import argparse
import importlib
import sys
from dataclasses import dataclass, field

from tessera.programs import Definition, derive

KINDS = ("body", "own")
DIRECTIONS = ("input", "output", "bias", "power", "ground")
LEVELS = ("mcml", "cmos", "analog")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    complement: str | None = None
    levels: str = "mcml"


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    function: str
    pins: tuple
    drawer: str | None = None
    definition: Definition | None = field(default=None, repr=False)

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"{self.name}: kind {self.kind!r} is not one of {KINDS}")
        names = [pin.name for pin in self.pins]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ValueError(f"{self.name}: pins {repeated} appear more than once")
        for pin in self.pins:
            if pin.direction not in DIRECTIONS:
                raise ValueError(f"{self.name}: pin {pin.name} has direction {pin.direction!r}")
            if pin.levels not in LEVELS:
                raise ValueError(f"{self.name}: pin {pin.name} has levels {pin.levels!r}")
            if pin.complement is not None:
                partner = self.pin(pin.complement)
                if partner.complement != pin.name or partner.direction != pin.direction:
                    raise ValueError(f"{self.name}: pins {pin.name} and {pin.complement} are no pair")
        if self.kind == "body" and self.definition is None:
            raise ValueError(f"{self.name}: a cell on the universal body needs its program definition")
        if self.kind == "body" and self.definition.name != self.name:
            raise ValueError(f"{self.name}: its program is named {self.definition.name}")

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")

    def signal_pins(self):
        return [pin for pin in self.pins if pin.direction in ("input", "output")]

    def pairs(self, direction):
        """True pins of the differential pairs in one direction, in pin order."""
        return [pin.name for pin in self.pins
                if pin.direction == direction and pin.complement and not pin.name.endswith("_N")]


def supplies(bias=True):
    pins = [Pin("VBN", "bias")] if bias else []
    return pins + [Pin("VDD", "power"), Pin("VSS", "ground")]


def pair(name, direction):
    return [Pin(name, direction, name + "_N"), Pin(name + "_N", direction, name)]


def mcml(inputs, outputs=("Y",)):
    pins = []
    for name in inputs:
        pins += pair(name, "input")
    for name in outputs:
        pins += pair(name, "output")
    return tuple(pins + supplies())


def programmed(name, function, definition):
    outputs = (definition.outputs[0],)
    return Cell(name, "body", function, mcml(definition.inputs, outputs),
                drawer="tessera.layout.body:build", definition=definition)


TABLE = (
    Cell("tessera_bias_1", "own", "VBN, the replica bias of tail and load", tuple([Pin("VBN", "output", levels="analog")] + supplies(False)),
         drawer="tessera.layout.analog:bias"),
    programmed("tessera_buf_1", "Y = A",
               Definition("tessera_buf_1", "A", inputs=("A",), top=("A",))),
    programmed("tessera_mux2_1", "Y = S ? A1 : A0",
               Definition("tessera_mux2_1", "S ? A1 : A0", inputs=("A0", "A1", "S"), top=("A0", "A1"), middle="S")),
    programmed("tessera_and2_1", "Y = A & B",
               Definition("tessera_and2_1", "A & B", inputs=("A", "B"), top=("A",), middle="B")),
    programmed("tessera_xor2_1", "Y = A ^ B",
               Definition("tessera_xor2_1", "A ^ B", inputs=("A", "B"), top=("A",), middle="B")),
    programmed("tessera_maj3_1", "Y = AB + AC + BC",
               Definition("tessera_maj3_1", "A & B | A & C | B & C", inputs=("A", "B", "C"),
                          top=("A",), middle="B", bottom="C")),
    programmed("tessera_ao21_1", "Y = A1 A2 + B1",
               Definition("tessera_ao21_1", "A1 & A2 | B1", inputs=("A1", "A2", "B1"),
                          top=("A1",), middle="A2", bottom="B1")),
    programmed("tessera_latch_1", "Q follows D while GATE is high",
               Definition("tessera_latch_1", "GATE ? D : Q", inputs=("D", "GATE"), top=("D",), middle="GATE",
                          state="Q", outputs=("Q", "Q_N"))),
    Cell("tessera_dff_1", "own", "Q takes D at the rising edge of CLK", mcml(("D", "CLK"), ("Q",))),
    Cell("tessera_dffr_1", "own", "as tessera_dff_1, RESET high clears Q at once",
         mcml(("D", "CLK", "RESET"), ("Q",))),
    Cell("tessera_tocml_1", "own", "CMOS A to MCML Y",
         tuple([Pin("A", "input", levels="cmos")] + pair("Y", "output") + supplies())),
    Cell("tessera_tocmos_1", "own", "MCML A to CMOS Y",
         tuple(pair("A", "input") + [Pin("Y", "output", levels="cmos")] + supplies())),
)

CELLS = {cell.name: cell for cell in TABLE}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no cell {name} in the cell table")
    return CELLS[name]


def drawn():
    return [cell.name for cell in TABLE if cell.drawer]


def programmed_cells():
    return [cell.name for cell in TABLE if cell.kind == "body"]


def program(name):
    entry = cell(name)
    if entry.kind != "body":
        raise KeyError(f"{name} is not programmed on the universal body")
    return derive(entry.definition)


def draw(name):
    entry = cell(name)
    if not entry.drawer:
        raise KeyError(f"{name} has no layout drawer yet")
    module, function = entry.drawer.split(":")
    builder = getattr(importlib.import_module(module), function)
    return builder(program(name)) if entry.kind == "body" else builder()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessera.cells")
    parser.add_argument("listing", choices=("all", "drawn", "programmed"))
    parser.add_argument("--format", default="{cell}", help="pattern for each line, such as build/gds/{cell}.gds")
    args = parser.parse_args(argv)
    names = {"all": list(CELLS), "drawn": drawn(), "programmed": programmed_cells()}[args.listing]
    print(" ".join(args.format.format(cell=name) for name in names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
