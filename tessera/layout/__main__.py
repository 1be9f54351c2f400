# Cell GDS builder

import argparse
import sys
from pathlib import Path

from tessera.layout.body import build
from tessera.programs import CELLS, program


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessera.layout")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every programmed cell)")
    args = parser.parse_args(argv)
    names = args.cells or sorted(CELLS)
    for name in names:
        path = Path(args.out) / f"{name}.gds"
        build(program(name)).write(path)
        print(f"layout: {name} -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
