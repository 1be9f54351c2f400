# Floating-metal check

import argparse
import sys
from pathlib import Path

import klayout.db as db

from tessera.tech import TechError, load_rules

RULES_PATH = Path(__file__).resolve().parent.parent / "tech" / "rules.toml"
GDS_MAGIC = b"\x00\x06\x00\x02"

# Conductors, and the cuts that join them
CONDUCTORS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3")
CUTS = (("Cont", ("Activ", "GatPoly"), "Metal1"), ("Via1", ("Metal1",), "Metal2"), ("Via2", ("Metal2",), "Metal3"))
LABELS = ("Metal1_text", "Metal2_text", "Metal3_text")
CHECKED = ("Metal1", "Metal2")
TERMINALS = ("Activ", "GatPoly")


class FloatingError(Exception):
    pass


def load_layers(rules_path=RULES_PATH):
    try:
        table = load_rules(rules_path).layers
    except TechError as error:
        raise FloatingError(f"{rules_path}: cannot load the layer table ({error})") from error
    names = CONDUCTORS + tuple(cut for cut, _, _ in CUTS) + LABELS
    missing = [name for name in names if name not in table]
    if missing:
        raise FloatingError(f"{rules_path}: layer {missing[0]} is missing")
    return {name: tuple(table[name]) for name in names}


def read_top(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            magic = handle.read(4)
    except OSError as error:
        raise FloatingError(f"{path}: cannot read the file ({error.strerror})") from error
    if magic != GDS_MAGIC:
        raise FloatingError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloatingError(f"{path}: cannot read the GDS ({error})") from error
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise FloatingError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def floating_nets(path, layers=None):
    """Boxes of every Metal1 or Metal2 net that reaches no device terminal, rail or port."""
    layers = layers or load_layers()
    layout, top = read_top(path)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: netlist.make_layer(layout.layer(*layers[name]), name) for name in CONDUCTORS}
    cuts = {name: netlist.make_layer(layout.layer(*layers[name]), name) for name, _, _ in CUTS}
    texts = {name: netlist.make_text_layer(layout.layer(*layers[name]), name) for name in LABELS}

    # Join the conductors through their cuts, and attach the labels
    for name in CONDUCTORS:
        netlist.connect(regions[name])
    for cut, below, above in CUTS:
        netlist.connect(cuts[cut])
        netlist.connect(cuts[cut], regions[above])
        for layer in below:
            netlist.connect(cuts[cut], regions[layer])
    for name in LABELS:
        netlist.connect(regions[name.removesuffix("_text")], texts[name])
    netlist.extract_netlist()

    metal = sum((regions[name].count() for name in CHECKED), 0)
    if metal == 0:
        raise FloatingError(f"{path}: no Metal1 or Metal2 shapes")

    # Find nets with metal but neither a terminal nor a label
    circuit = netlist.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise FloatingError(f"{path}: no circuit for cell {top.name}")
    floating = []
    for net in circuit.each_net():
        shapes = {name: netlist.shapes_of_net(net, regions[name], True) for name in CONDUCTORS}
        if all(shapes[name].is_empty() for name in CHECKED):
            continue
        labelled = any(not netlist.shapes_of_net(net, texts[name], True).is_empty() for name in LABELS)
        terminal = any(not shapes[name].is_empty() for name in TERMINALS)
        if labelled or terminal:
            continue
        for name in CHECKED:
            box = shapes[name].bbox()
            if not box.empty():
                floating.append((name, tuple(value * layout.dbu for value in (box.left, box.bottom, box.right, box.top))))
    return sorted(floating)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessera.floating")
    parser.add_argument("gds", nargs="+", type=Path, help="programmed cell GDS files")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.gds:
        try:
            floating = floating_nets(path)
        except FloatingError as error:
            print(f"floating-metal: error: {error}", file=sys.stderr)
            failed += 1
            continue
        if floating:
            failed += 1
            for layer, box in floating:
                print(f"floating-metal: {path.stem}: {layer} at ({box[0]:g}, {box[1]:g}; {box[2]:g}, {box[3]:g}) "
                      f"reaches no device terminal, rail or port")
        else:
            print(f"floating-metal: {path.stem}: every Metal1 and Metal2 shape reaches a terminal, rail or port")
    print(f"floating-metal: {len(args.gds) - failed} of {len(args.gds)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
