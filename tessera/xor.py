# Layer comparison of programmed cells

import argparse
import itertools
import sys
from pathlib import Path

import klayout.db as db

from tessera.layout.draw import load_tables

# Via1 is the programming layer; text layers carry the port names and hold no polygons
SKIPPED = {tuple(load_tables()[0]["layers"]["Via1"])}


class CompareError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CompareError(f"{path}: unreadable ({error})") from error
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CompareError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def polygons(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            found[(info.layer, info.datatype)] = region.merged()
    return found


def differences(first, second, skipped=SKIPPED):
    """Layers, other than the skipped ones, whose polygons differ between two GDS files."""
    layout_a, cell_a = read(first)
    layout_b, cell_b = read(second)
    if layout_a.dbu != layout_b.dbu:
        raise CompareError(f"{first} and {second} have different database units")
    shapes_a, shapes_b = polygons(layout_a, cell_a), polygons(layout_b, cell_b)
    for path, shapes in ((first, shapes_a), (second, shapes_b)):
        if not shapes:
            raise CompareError(f"{path}: no polygons to compare")
    found = []
    for layer in sorted(set(shapes_a) | set(shapes_b)):
        if layer in skipped:
            continue
        a = shapes_a.get(layer, db.Region())
        b = shapes_b.get(layer, db.Region())
        xor = a ^ b
        if not xor.is_empty():
            box = xor.bbox()
            found.append((layer, xor.area() * layout_a.dbu ** 2,
                          (box.left * layout_a.dbu, box.bottom * layout_a.dbu)))
    return found


def compare_all(paths, skipped=SKIPPED):
    """Every pair of files; returns lines that describe each difference."""
    if len(paths) < 2:
        raise CompareError("at least two programmed cells are needed")
    report = []
    for first, second in itertools.combinations(paths, 2):
        for layer, area, (x, y) in differences(first, second, skipped):
            report.append(f"{Path(first).stem} / {Path(second).stem}: layer {layer[0]}/{layer[1]} differs "
                          f"by {area:.4f} um2, first near ({x:.3f}, {y:.3f})")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessera.xor")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        report = compare_all(args.gds)
    except CompareError as error:
        print(f"xor: {error}", file=sys.stderr)
        return 2
    for line in report:
        print(f"xor: {line}")
    pairs = len(args.gds) * (len(args.gds) - 1) // 2
    print(f"xor: {pairs} pairs compared, {len(report)} differences outside Via1")
    return 1 if report else 0


if __name__ == "__main__":
    sys.exit(main())
