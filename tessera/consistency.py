# Cell table against the sign-off configuration and the README

import itertools
import re
import tomllib
from pathlib import Path

from tessera import cells
from tessera.programs import Expression

INPUT_LEVELS = ["vdd - 0.25", "vdd"]
OUTPUT_LEVELS = ["vdd - 0.25", "vdd - 0.05"]
ROW = re.compile(r"^\|\s*(tessera_\w+)\s*\|\s*([^|]*?)\s*\|")


class TableError(Exception):
    pass


def expected_levels(cell):
    levels = {}
    for pin in cell.pins:
        if pin.levels != "mcml" or pin.direction not in ("input", "output"):
            continue
        levels[pin.name] = INPUT_LEVELS if pin.direction == "input" else OUTPUT_LEVELS
    return levels


def legal_problem(cell, text):
    """Problem text when the legal expression differs from 'every input pair differs', else None."""
    pairs = cell.pairs("input")
    if not pairs:
        return None if text is None else f"{cell.name}: legal {text!r} given for a cell without input pairs"
    if text is None:
        return f"{cell.name}: no legal expression for its input pairs"
    try:
        expression = Expression(text)
    except ValueError as error:
        return f"{cell.name}: legal is garbled ({error})"
    names = [name for pair in pairs for name in (pair, pair + "_N")]
    unknown = sorted(expression.names - set(names))
    if unknown:
        return f"{cell.name}: legal names {unknown}, which are no input pins"
    for bits in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, bits))
        wanted = all(values[pair] != values[pair + "_N"] for pair in pairs)
        if bool(expression(values)) != wanted:
            return f"{cell.name}: legal {text!r} disagrees with the input pairs at {values}"
    return None


def config_problems(path, table=None):
    table = table or cells.CELLS
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read ({error})") from error
    try:
        listed = config["library"]["cells"]
    except (KeyError, TypeError) as error:
        raise TableError(f"{path}: no [library] cells list") from error
    entries = config.get("cell", [])
    if not isinstance(listed, list) or not isinstance(entries, list):
        raise TableError(f"{path}: cells or [[cell]] is not a list")

    # Compare the cell lists both ways
    problems = [f"{path}: {name} is not in the cell table" for name in listed if name not in table]
    problems += [f"{path}: {name} of the cell table is not in [library] cells" for name in table if name not in listed]

    # Compare each cell's legal pairs and levels
    by_name = {}
    for entry in entries:
        name = entry.get("name")
        if name not in table:
            problems.append(f"{path}: [[cell]] {name} is not in the cell table")
            continue
        by_name[name] = entry
    for name, cell in table.items():
        entry = by_name.get(name, {})
        problem = legal_problem(cell, entry.get("legal"))
        if problem:
            problems.append(f"{path}: {problem}")
        if entry.get("levels", {}) != expected_levels(cell):
            problems.append(f"{path}: {name} levels {entry.get('levels', {})} differ from {expected_levels(cell)}")

    # Require a rebuilt entry for every generated schematic
    rebuilt = {(item.get("committed"), item.get("built")) for item in config.get("rebuilt", [])}
    for name in table:
        if table[name].kind == "body" and (f"cdl/{name}.cdl", f"build/cdl/{name}.cdl") not in rebuilt:
            problems.append(f"{path}: no [[rebuilt]] entry for cdl/{name}.cdl")
    return problems


def readme_rows(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from error
    try:
        start = lines.index("## Cells")
    except ValueError as error:
        raise TableError(f"{path}: no '## Cells' section") from error
    rows = {}
    table = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3 or not re.match(r"^\|\s*Cell\s*\|", table[0]) or not set(table[1]) <= set("|-: "):
        raise TableError(f"{path}: the cell table has no 'Cell' header and rule")
    for line in table[2:]:
        match = ROW.match(line)
        if not match:
            raise TableError(f"{path}: cannot read the row {line!r}")
        if match.group(1) in rows:
            raise TableError(f"{path}: {match.group(1)} has two rows")
        rows[match.group(1)] = match.group(2)
    return rows


def readme_problems(path, table=None):
    table = table or cells.CELLS
    rows = readme_rows(path)
    problems = [f"{path}: {name} is not in the cell table" for name in rows if name not in table]
    problems += [f"{path}: {name} of the cell table has no row" for name in table if name not in rows]
    for name, function in rows.items():
        if name in table and function != table[name].function:
            problems.append(f"{path}: {name} reads {function!r}, the cell table {table[name].function!r}")
    return problems
