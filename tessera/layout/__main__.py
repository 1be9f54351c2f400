# Cell GDS builder

import argparse
import sys
from pathlib import Path

from tessera import cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessera.layout")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every cell with a drawer)")
    args = parser.parse_args(argv)
    names = args.cells or cells.drawn()
    for name in names:
        path = Path(args.out) / f"{name}.gds"
        cells.draw(name).write(path)
        print(f"layout: {name} -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
