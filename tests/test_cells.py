# Cell table tests

from pathlib import Path

import pytest

from tessera import cells
from tessera.cells import Cell, Pin
from tessera.consistency import TableError, config_problems, readme_problems, readme_rows

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "tessera.toml"
README = ROOT / "README.md"


def test_configuration_follows_the_cell_table():
    problems = config_problems(CONFIG)
    print("\n".join(problems) or f"{len(cells.CELLS)} cells agree with {CONFIG.name}")
    assert problems == []


def test_readme_follows_the_cell_table():
    problems = readme_problems(README)
    print("\n".join(problems) or f"{len(cells.CELLS)} cells agree with the README")
    assert problems == []


def test_drawn_cells_have_drawers_and_programs():
    assert set(cells.programmed_cells()) <= set(cells.drawn())
    for name in cells.drawn():
        print(f"{name}: {cells.cell(name).drawer}")


# Configurations with one change each

def config_text(cells_line=None, drop_entry=None, legal=None, levels=None, extra=""):
    text = CONFIG.read_text()
    if cells_line is not None:
        start = text.index("cells = [")
        text = text[:start] + cells_line + text[text.index("]", start) + 1:]
    if drop_entry:
        start = text.index(f'name = "{drop_entry}"')
        end = text.index("[[cell]]", start)
        text = text[:start] + 'name = "tessera_dropped"\n' + text[end:]
    if legal:
        text = text.replace('legal = "(A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ S_N)"', f'legal = "{legal}"')
    if levels:
        text = text.replace('Y = ["vdd - 0.25", "vdd - 0.05"], Y_N = ["vdd - 0.25", "vdd - 0.05"]}\n\n[[cell]]\nname = "tessera_and2_1"',
                            f'{levels}}}\n\n[[cell]]\nname = "tessera_and2_1"', 1)
    return text + extra


def problems_of(tmp_path, text):
    path = tmp_path / "tessera.toml"
    path.write_text(text)
    return config_problems(path)


def test_cell_missing_from_the_configuration(tmp_path):
    names = [name for name in cells.CELLS if name != "tessera_latch_1"]
    line = "cells = [" + ", ".join(f'"{name}"' for name in names) + "]"
    assert problems_of(tmp_path, config_text(cells_line=line)) == [
        f"{tmp_path / 'tessera.toml'}: tessera_latch_1 of the cell table is not in [library] cells"]


def test_cell_missing_from_the_table(tmp_path):
    line = "cells = [" + ", ".join(f'"{name}"' for name in list(cells.CELLS) + ["tessera_nand9_1"]) + "]"
    problems = problems_of(tmp_path, config_text(cells_line=line))
    assert problems == [f"{tmp_path / 'tessera.toml'}: tessera_nand9_1 is not in the cell table"]


def test_missing_cell_entry_and_unknown_entry(tmp_path):
    problems = problems_of(tmp_path, config_text(drop_entry="tessera_xor2_1"))
    print("\n".join(problems))
    assert any("[[cell]] tessera_dropped is not in the cell table" in line for line in problems)
    assert any("tessera_xor2_1: no legal expression" in line for line in problems)
    assert any("tessera_xor2_1 levels {}" in line for line in problems)


@pytest.mark.parametrize("legal", ["(A0 ^ A0_N) & (A1 ^ A1_N)", "(A0 ^ A0_N) & (A1 ^ A1_N) | (S ^ S_N)",
                                   "(A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ B_N)", "(A0 ^ A0_N) & (A1 ^"])
def test_wrong_legal_pairs(tmp_path, legal):
    problems = problems_of(tmp_path, config_text(legal=legal))
    print("\n".join(problems))
    assert len(problems) == 1 and "tessera_mux2_1: legal" in problems[0]


def test_equivalent_legal_in_another_order_passes(tmp_path):
    assert problems_of(tmp_path, config_text(legal="(S_N ^ S) & (A1 ^ A1_N) & (A0_N ^ A0)")) == []


def test_wrong_output_level(tmp_path):
    levels = 'Y = ["vdd - 0.25", "vdd - 0.04"], Y_N = ["vdd - 0.25", "vdd - 0.05"]'
    problems = problems_of(tmp_path, config_text(levels=levels))
    assert len(problems) == 1 and "tessera_mux2_1 levels" in problems[0]


def test_garbled_configuration_fails(tmp_path):
    for text in ("[library\ncells = [", "[library]\nlayout = 1\n", 'library = "x"\n'):
        path = tmp_path / "bad.toml"
        path.write_text(text)
        with pytest.raises(TableError):
            config_problems(path)
    with pytest.raises(TableError, match="cannot read"):
        config_problems(tmp_path / "absent.toml")


# README tables with one change each

def readme_with(tmp_path, change):
    path = tmp_path / "README.md"
    path.write_text(change(README.read_text()))
    return path


def test_readme_row_missing_and_extra(tmp_path):
    missing = readme_with(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("| tessera_ao21_1 ")))
    assert readme_problems(missing) == [f"{missing}: tessera_ao21_1 of the cell table has no row"]
    extra = readme_with(tmp_path, lambda text: text.replace(
        "| tessera_buf_1 |", "| tessera_nand9_1 | Y = ~(A & B) | drawn |\n| tessera_buf_1 |", 1))
    assert readme_problems(extra) == [f"{extra}: tessera_nand9_1 is not in the cell table"]


def test_readme_wrong_function(tmp_path):
    path = readme_with(tmp_path, lambda text: text.replace("| tessera_and2_1 | Y = A & B |", "| tessera_and2_1 | Y = A | B |"))
    problems = readme_problems(path)
    assert len(problems) == 1 and "tessera_and2_1 reads" in problems[0]


def test_garbled_readme_fails(tmp_path):
    no_section = readme_with(tmp_path, lambda text: text.replace("## Cells", "## Parts"))
    with pytest.raises(TableError, match="no '## Cells'"):
        readme_rows(no_section)
    no_header = readme_with(tmp_path, lambda text: text.replace("| Cell | Function |", "| Name | Function |"))
    with pytest.raises(TableError, match="header"):
        readme_rows(no_header)
    broken = readme_with(tmp_path, lambda text: text.replace("| tessera_buf_1 |", "| buffer one |"))
    with pytest.raises(TableError, match="cannot read the row"):
        readme_rows(broken)
    twice = readme_with(tmp_path, lambda text: text.replace(
        "| tessera_buf_1 |", "| tessera_buf_1 | Y = A | drawn |\n| tessera_buf_1 |", 1))
    with pytest.raises(TableError, match="two rows"):
        readme_rows(twice)
    with pytest.raises(TableError, match="cannot read"):
        readme_rows(tmp_path / "absent.md")


# The table itself

def test_table_refuses_broken_entries():
    with pytest.raises(ValueError, match="kind"):
        Cell("tessera_x_1", "pcell", "Y = A", (Pin("A", "input"),))
    with pytest.raises(ValueError, match="no pair"):
        Cell("tessera_x_1", "own", "Y = A", (Pin("A", "input", "A_N"), Pin("A_N", "output", "A")))
    with pytest.raises(ValueError, match="more than once"):
        Cell("tessera_x_1", "own", "Y = A", (Pin("A", "input"), Pin("A", "input")))
    with pytest.raises(ValueError, match="program definition"):
        Cell("tessera_x_1", "body", "Y = A", (Pin("A", "input"),))
    with pytest.raises(KeyError, match="no cell"):
        cells.cell("tessera_nand9_1")
    with pytest.raises(KeyError, match="no layout drawer"):
        cells.draw("tessera_dff_1")


def test_new_programmed_cell_reaches_layout_lef_and_checks(tmp_path, monkeypatch):
    print("adding tessera_nand2_1 to the table alone")
    from tessera.programs import Definition
    from tessera import lef
    entry = cells.programmed("tessera_nand2_1", "Y = ~(A & B)",
                             Definition("tessera_nand2_1", "~(A & B)", inputs=("A", "B"), top=("A",), middle="B"))
    monkeypatch.setitem(cells.CELLS, entry.name, entry)
    monkeypatch.setattr(cells, "TABLE", cells.TABLE + (entry,))
    assert "tessera_nand2_1" in cells.drawn()
    gds = tmp_path / "tessera_nand2_1.gds"
    cells.draw("tessera_nand2_1").write(gds)
    lef.write_lef([gds], tmp_path / "out.lef")
    assert "MACRO tessera_nand2_1" in (tmp_path / "out.lef").read_text()
    problems = config_problems(CONFIG) + readme_problems(README)
    assert any("tessera_nand2_1 of the cell table is not in [library] cells" in line for line in problems)
    assert any("tessera_nand2_1 of the cell table has no row" in line for line in problems)
