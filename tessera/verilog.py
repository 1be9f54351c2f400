# Verilog models

import argparse
import sys
from pathlib import Path

from tessera import cells

TITLE = "// Verilog models of tessera-cml, written by python3 -m tessera.verilog; do not edit"


class ModelError(ValueError):
    pass


def ports(cell):
    """Signal and bias pins in the order of the cell table; supplies are left out as in the kit's models."""
    return [pin for pin in cell.pins if pin.direction in ("input", "output")]


def bias_module(cell):
    # Leave an analog output undriven, because no logic level stands for it
    outputs = [pin for pin in ports(cell) if pin.direction == "output"]
    if [pin.levels for pin in outputs] != ["analog"] or any(pin.direction == "input" for pin in ports(cell)):
        raise ModelError(f"{cell.name}: a model with no logic needs one analog output and no input")
    name = outputs[0].name
    return [f"module {cell.name} ({name});", f"  output {name};", "endmodule"]


def modules(names):
    text = []
    for name in names:
        cell = cells.cell(name)
        if cell.kind != "own" or not any(pin.levels == "analog" for pin in cell.pins):
            raise ModelError(f"{name}: no Verilog model yet; the models of logic cells come from the Liberty")
        text += [""] + bias_module(cell)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessera.verilog")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("cells", nargs="*", help="default: every cell of the table with an analog output")
    args = parser.parse_args(argv)
    names = args.cells or [cell.name for cell in cells.TABLE if any(pin.levels == "analog" for pin in cell.pins)]
    try:
        text = [TITLE] + modules(names)
    except (KeyError, ModelError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    print(f"verilog: {len(names)} modules into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
