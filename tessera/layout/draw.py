# Drawing helpers on klayout.db

import tomllib
from pathlib import Path

import klayout.db as db

from tessera.tech import load_rules

ROOT = Path(__file__).resolve().parents[2]


def load_tables(rules_path=None, template_path=None):
    rules = load_rules(rules_path or ROOT / "tech" / "rules.toml")
    template_path = Path(template_path or ROOT / "tech" / "template.toml")
    try:
        with open(template_path, "rb") as handle:
            template = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {template_path}: {error}") from error
    for name in ("frame", "rails", "taps", "pins", "vbn"):
        if name not in template:
            raise ValueError(f"{template_path} has no [{name}] table")
    return {"layers": dict(rules.layers), "rules": dict(rules.rules)}, template


def nm(value, grid_nm=1):
    exact = value * 1000
    whole = int(round(exact))
    if abs(exact - whole) > 1e-6 or whole % grid_nm:
        raise ValueError(f"{value} um is off the {grid_nm} nm grid")
    return whole


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, name, layers, grid=0.001):
        self.grid_nm = int(round(grid * 1000))
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in layers.items()}

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} box ({x1}, {y1}; {x2}, {y2})")
        grid = self.grid_nm
        self.cell.shapes(self.layers[layer]).insert(db.Box(nm(x1, grid), nm(y1, grid), nm(x2, grid), nm(y2, grid)))

    def square(self, layer, x, y, size):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.Text(string, db.Trans(db.Point(nm(x, self.grid_nm), nm(y, self.grid_nm)))))

    def region(self, layer):
        return db.Region(self.cell.shapes(self.layers[layer]))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
