# Drawing helpers on klayout.db

import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]


def load_tables(rules_path=None, template_path=None):
    rules_path = Path(rules_path or ROOT / "tech" / "rules.toml")
    template_path = Path(template_path or ROOT / "tech" / "template.toml")
    with open(rules_path, "rb") as handle:
        rules = tomllib.load(handle)
    with open(template_path, "rb") as handle:
        template = tomllib.load(handle)
    for table in ("layers", "rules"):
        if table not in rules:
            raise ValueError(f"{rules_path} has no [{table}] table")
    return rules, template


def nm(value):
    return int(round(value * 1000))


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, name, layers):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in layers.items()}

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} box ({x1}, {y1}; {x2}, {y2})")
        self.cell.shapes(self.layers[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def square(self, layer, x, y, size):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.Text(string, db.Trans(db.Point(nm(x), nm(y)))))

    def region(self, layer):
        return db.Region(self.cell.shapes(self.layers[layer]))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
