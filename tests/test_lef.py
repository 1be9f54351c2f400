# LEF abstract generator tests

import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from tessera import cells, lef
from tessera.lef import CELL_HEIGHT, SITE_NAME, SITE_WIDTH, LefError, load_layers

ROOT = Path(__file__).resolve().parent.parent
EXPECTED = ROOT / "tests" / "cases" / "lef_fake" / "expected.lef"
SITE_LEF = ROOT / "lef" / "tessera_site.lef"
LAYERS = tomllib.loads((ROOT / "tech" / "rules.toml").read_text())["layers"]
METALS = ("Metal1", "Metal2", "Metal3")


# Give the made-up cells of these tests directions by pin name, as the cell table would
def named_directions(cell):
    special = {"VDD": "power", "VSS": "ground", "VBN": "bias"}
    outputs = ("Y", "Y_N", "Q", "Q_N")
    return {pin: special.get(pin, "output" if pin in outputs else "input") for pin in cell.pins}


def write_lef(gds_paths, out_path):
    return lef.write_lef(gds_paths, out_path, named_directions)


def add_box(layout, cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))


def add_pin(layout, cell, metal, x1, y1, x2, y2, label=None, at=None):
    add_box(layout, cell, metal, x1, y1, x2, y2)
    add_box(layout, cell, f"{metal}_pin", x1, y1, x2, y2)
    if label is not None:
        x, y = at if at else ((x1 + x2) / 2, (y1 + y2) / 2)
        add_label(layout, cell, metal, label, x, y)


def add_label(layout, cell, metal, label, x, y):
    cell.shapes(layout.layer(*LAYERS[f"{metal}_text"])).insert(db.DText(label, x, y))


def fake_layout(name="tessera_fake_1", width=1.92, height=7.56, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if boundary:
        add_box(layout, top, "prBoundary", 0, 0, width, height)

    # draw the rails
    add_pin(layout, top, "Metal1", 0, -0.22, width, 0.22, "VSS", (0.24, 0))
    add_pin(layout, top, "Metal1", 0, 7.34, width, 7.78, "VSS", (0.24, 7.56))
    add_pin(layout, top, "Metal1", 0, 3.56, width, 4.0, "VDD", (0.24, 3.78))
    return layout, top


def full_layout(name="tessera_fake_1"):
    layout, top = fake_layout(name)

    # add an input column with a stub
    add_pin(layout, top, "Metal2", 0.4, 1.0, 0.6, 3.0, "A")
    add_pin(layout, top, "Metal2", 0.6, 1.8, 0.9, 2.0)

    # place the output column from a subcell
    column = layout.create_cell(f"{name}_column")
    add_pin(layout, column, "Metal2", 0, 0, 0.2, 2.0, "Y", (0.1, 1.0))
    top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(1.34, 4.5)))

    # join the bias bars with a strap
    add_pin(layout, top, "Metal3", 0, 5.0, 1.92, 5.3, "VBN")
    add_pin(layout, top, "Metal3", 0, 6.0, 1.92, 6.3)
    add_pin(layout, top, "Metal3", 0.9, 5.3, 1.1, 6.0)

    # add internal wiring and a via
    add_box(layout, top, "Metal1", 0.8, 1.0, 1.1, 2.5)
    add_box(layout, top, "Metal1", 0.8, 2.3, 1.6, 2.5)
    add_box(layout, top, "Metal1", 0.3, 2.6, 0.5, 3.56)
    add_box(layout, top, "Metal2", 1.0, 0.8, 1.2, 3.0)
    add_box(layout, top, "Metal1", 0.4, 1.9, 0.6, 2.1)
    add_box(layout, top, "Via1", 0.43, 1.93, 0.57, 2.07)
    return layout, top


def save(layout, path):
    layout.write(str(path))
    return path


def fake_gds(tmp_path, name="tessera_fake_1"):
    layout, _ = full_layout(name)
    return save(layout, tmp_path / f"{name}.gds")


def parse_lef(path):
    """Return {macro: {"pins": {pin: {layer: Region}}, "obs": {layer: Region}}} in DBU of 1 nm."""
    macros = {}
    macro = target = None
    section = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "MACRO":
            macro = macros.setdefault(words[1], {"pins": {}, "obs": {}})
        elif words[0] == "PIN":
            section = macro["pins"].setdefault(words[1], {})
        elif words[0] == "OBS":
            section = macro["obs"]
        elif words[0] == "LAYER":
            target = section.setdefault(words[1], db.Region())
        elif words[0] == "RECT":
            x1, y1, x2, y2 = (round(float(v) * 1000) for v in words[1:5])
            target.insert(db.Box(x1, y1, x2, y2))
    return macros


def gds_metal(path, metal):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(Path(path).stem)
    region = db.Region()
    for name in (metal, f"{metal}_pin"):
        region += db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return region


def expect_error(tmp_path, layout, pattern, name="tessera_fake_1"):
    path = save(layout, tmp_path / f"{name}.gds")
    output = tmp_path / "out.lef"
    with pytest.raises(LefError, match=pattern):
        write_lef([path], output)
    assert not output.exists()


# check normal output

def test_matches_expected_file(tmp_path):
    print("checking the fake cell against the expected LEF")
    write_lef([fake_gds(tmp_path)], tmp_path / "out.lef")
    assert (tmp_path / "out.lef").read_text() == EXPECTED.read_text()


def test_header_and_footer(tmp_path):
    write_lef([fake_gds(tmp_path)], tmp_path / "out.lef")
    lines = (tmp_path / "out.lef").read_text().splitlines()
    assert lines[0].startswith("# Generated by tessera/lef.py from the cell GDS files")
    assert "VERSION 5.7 ;" in lines
    assert lines[-1] == "END LIBRARY"


def test_macro_header(tmp_path):
    write_lef([fake_gds(tmp_path)], tmp_path / "out.lef")
    text = (tmp_path / "out.lef").read_text()
    assert ("MACRO tessera_fake_1\n"
            "  CLASS CORE ;\n"
            "  ORIGIN 0 0 ;\n"
            "  FOREIGN tessera_fake_1 0 0 ;\n"
            "  SIZE 1.92 BY 7.56 ;\n"
            "  SYMMETRY X Y ;\n"
            "  SITE tessera_site ;\n") in text


def test_pin_rectangles(tmp_path):
    print("checking pin A, Y, VBN and VSS rectangles")
    write_lef([fake_gds(tmp_path)], tmp_path / "out.lef")
    text = (tmp_path / "out.lef").read_text()
    assert ("  PIN A\n"
            "    DIRECTION INPUT ;\n"
            "    USE SIGNAL ;\n"
            "    PORT\n"
            "      LAYER Metal2 ;\n"
            "        RECT 0.4 1 0.6 3 ;\n"
            "        RECT 0.6 1.8 0.9 2 ;\n"
            "    END\n"
            "  END A\n") in text
    assert ("      LAYER Metal2 ;\n"
            "        RECT 1.34 4.5 1.54 6.5 ;\n"
            "    END\n"
            "  END Y\n") in text
    assert ("  PIN VSS\n"
            "    DIRECTION INOUT ;\n"
            "    USE GROUND ;\n"
            "    SHAPE ABUTMENT ;\n"
            "    PORT\n"
            "      LAYER Metal1 ;\n"
            "        RECT 0 -0.22 1.92 0.22 ;\n"
            "        RECT 0 7.34 1.92 7.78 ;\n"
            "    END\n"
            "  END VSS\n") in text

    pins = parse_lef(tmp_path / "out.lef")["tessera_fake_1"]["pins"]
    expected_vbn = db.Region()
    for box in [(0, 5000, 1920, 5300), (0, 6000, 1920, 6300), (900, 5300, 1100, 6000)]:
        expected_vbn.insert(db.Box(*box))
    assert list(pins["VBN"]) == ["Metal3"]
    assert (pins["VBN"]["Metal3"] ^ expected_vbn).is_empty()


def test_pin_properties_and_order(tmp_path):
    layout, top = full_layout()
    add_pin(layout, top, "Metal2", 1.5, 1.0, 1.7, 3.0, "Q_N")
    add_pin(layout, top, "Metal2", 0.05, 4.5, 0.25, 6.5, "CLK")
    text_path = tmp_path / "out.lef"
    write_lef([save(layout, tmp_path / "tessera_fake_1.gds")], text_path)
    lines = text_path.read_text().splitlines()
    pins = [line.split()[1] for line in lines if line.startswith("  PIN ")]
    assert pins == ["A", "CLK", "Q_N", "Y", "VBN", "VDD", "VSS"]

    def block(pin):
        start = lines.index(f"  PIN {pin}")
        return lines[start + 1:lines.index("    PORT", start)]

    assert block("VDD") == ["    DIRECTION INOUT ;", "    USE POWER ;", "    SHAPE ABUTMENT ;"]
    assert block("VBN") == ["    DIRECTION INPUT ;", "    USE SIGNAL ;"]
    assert block("Q_N") == ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;"]
    assert block("Y") == ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;"]
    assert block("CLK") == ["    DIRECTION INPUT ;", "    USE SIGNAL ;"]


@pytest.mark.parametrize("output", ["Y", "Y_N", "Q", "Q_N"])
def test_output_names(tmp_path, output):
    layout, top = fake_layout()
    add_pin(layout, top, "Metal2", 0.4, 1.0, 0.6, 3.0, output)
    write_lef([save(layout, tmp_path / "tessera_fake_1.gds")], tmp_path / "out.lef")
    lines = (tmp_path / "out.lef").read_text().splitlines()
    start = lines.index(f"  PIN {output}")
    assert lines[start + 1] == "    DIRECTION OUTPUT ;"


def test_lef_covers_gds_metal(tmp_path):
    print("comparing LEF pins plus OBS with the GDS metal")
    gds = fake_gds(tmp_path)
    write_lef([gds], tmp_path / "out.lef")
    macro = parse_lef(tmp_path / "out.lef")["tessera_fake_1"]
    assert set(macro["obs"]) == {"Metal1", "Metal2"}
    for metal in METALS:
        pins = db.Region()
        for ports in macro["pins"].values():
            pins += ports.get(metal, db.Region())
        obstructions = macro["obs"].get(metal, db.Region())
        assert (pins & obstructions).is_empty(), metal
        if metal == "Metal1":
            # Metal1 is obstructed as a whole between the rails
            assert (gds_metal(gds, metal) - (pins + obstructions)).is_empty()
            boundary = db.Region(db.Box(0, 0, 1920, 7560))
            assert (obstructions ^ (boundary - pins)).is_empty()
            continue
        assert ((pins + obstructions) ^ gds_metal(gds, metal)).is_empty(), metal


def test_rectangles_do_not_overlap(tmp_path):
    write_lef([fake_gds(tmp_path)], tmp_path / "out.lef")
    macro = parse_lef(tmp_path / "out.lef")["tessera_fake_1"]
    regions = list(macro["obs"].values())
    for ports in macro["pins"].values():
        regions += ports.values()
    for region in regions:
        area = sum(box.area() for box in (polygon.bbox() for polygon in region.each()))
        assert area == region.area()


def test_second_run_identical(tmp_path):
    print("writing the LEF twice")
    gds = fake_gds(tmp_path)
    write_lef([gds], tmp_path / "first.lef")
    write_lef([gds], tmp_path / "second.lef")
    assert (tmp_path / "first.lef").read_bytes() == (tmp_path / "second.lef").read_bytes()


def test_two_cells_sorted(tmp_path):
    print("checking macro order for two cells in both argument orders")
    late = fake_gds(tmp_path, "tessera_zz_1")
    early = fake_gds(tmp_path, "tessera_aa_2")
    write_lef([late, early], tmp_path / "first.lef")
    write_lef([early, late], tmp_path / "second.lef")
    first = (tmp_path / "first.lef").read_text()
    assert [line for line in first.splitlines() if line.startswith("MACRO")] == [
        "MACRO tessera_aa_2", "MACRO tessera_zz_1"]
    assert first == (tmp_path / "second.lef").read_text()
    assert "END tessera_aa_2\n\nMACRO tessera_zz_1\n" in first


def test_site_lef():
    print("checking the site LEF against the generator limits")
    lines = [line.split() for line in SITE_LEF.read_text().splitlines()]
    start = lines.index(["SITE", SITE_NAME])
    block = lines[start:lines.index(["END", SITE_NAME])]
    assert ["CLASS", "CORE", ";"] in block
    assert ["SYMMETRY", "X", "Y", ";"] in block
    assert ["SIZE", f"{float(SITE_WIDTH):g}", "BY", f"{float(CELL_HEIGHT):g}", ";"] in block
    assert lines[-1] == ["END", "LIBRARY"]


@pytest.mark.parametrize("width", [0.48, 1.92, 4.8])
def test_site_multiples_pass(tmp_path, width):
    layout, _ = fake_layout(width=width)
    write_lef([save(layout, tmp_path / "tessera_fake_1.gds")], tmp_path / "out.lef")
    assert f"  SIZE {width:g} BY 7.56 ;" in (tmp_path / "out.lef").read_text()


def test_expected_abstract(tmp_path):
    write_lef([fake_gds(tmp_path)], tmp_path / "out.lef")
    assert (tmp_path / "out.lef").read_text() == EXPECTED.read_text()


def test_cli(tmp_path):
    print("running the command line on a drawn cell and on a bad one")
    gds = tmp_path / "tessera_buf_1.gds"
    cells.draw("tessera_buf_1").write(gds)
    output = tmp_path / "lef" / "cells.lef"
    command = [sys.executable, "-m", "tessera.lef", "-o", str(output), str(gds)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    for pin, direction in (("A_N", "INPUT"), ("Y", "OUTPUT"), ("VBN", "INPUT"), ("VSS", "INOUT")):
        assert lines[lines.index(f"  PIN {pin}") + 1] == f"    DIRECTION {direction} ;"

    bad = tmp_path / "bad"
    bad.mkdir()
    layout, _ = fake_layout(name="tessera_buf_1", boundary=False)
    output = tmp_path / "bad.lef"
    command = [sys.executable, "-m", "tessera.lef", "-o", str(output),
               str(save(layout, bad / "tessera_buf_1.gds"))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "prBoundary" in result.stderr
    assert not output.exists()


def test_directions_come_from_the_cell_table(tmp_path):
    print("a cell outside the table, and cells whose pins differ from it, must fail")
    with pytest.raises(LefError, match="no cell tessera_fake_1 in the cell table"):
        lef.write_lef([fake_gds(tmp_path)], tmp_path / "out.lef")

    # Drop a pin of the table
    layout, top = fake_layout(name="tessera_buf_1")
    add_pin(layout, top, "Metal2", 0.4, 1.0, 0.6, 3.0, "A")
    path = save(layout, tmp_path / "tessera_buf_1.gds")
    with pytest.raises(LefError, match=r"not drawn: \['A_N', 'VBN', 'Y', 'Y_N'\]"):
        lef.write_lef([path], tmp_path / "out.lef")

    # Add a pin the table does not have
    full = tmp_path / "full"
    full.mkdir()
    cells.draw("tessera_buf_1").write(full / "tessera_buf_1.gds")
    layout = db.Layout()
    layout.read(str(full / "tessera_buf_1.gds"))
    top = layout.top_cell()
    add_pin(layout, top, "Metal2", 0.0, 1.0, 0.2, 1.4, "B")
    path = save(layout, full / "tessera_buf_1.gds")
    with pytest.raises(LefError, match=r"not in the table: \['B'\]"):
        lef.write_lef([path], tmp_path / "out.lef")


def test_cli_without_files(tmp_path):
    command = [sys.executable, "-m", "tessera.lef", "-o", str(tmp_path / "out.lef")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


# check every error

def test_missing_top_cell(tmp_path):
    layout, _ = fake_layout(name="tessera_other_1")
    expect_error(tmp_path, layout, "no cell of this name")


def test_named_cell_not_top(tmp_path):
    layout, top = fake_layout()
    wrapper = layout.create_cell("wrapper")
    wrapper.insert(db.CellInstArray(top.cell_index(), db.Trans()))
    expect_error(tmp_path, layout, "not a top cell")


def test_invalid_cell_name(tmp_path):
    layout, _ = fake_layout(name="tessera fake")
    expect_error(tmp_path, layout, "not a valid cell name", name="tessera fake")


def test_missing_boundary(tmp_path):
    layout, _ = fake_layout(boundary=False)
    expect_error(tmp_path, layout, "no prBoundary")


@pytest.mark.parametrize("height", [7.555, 7.565, 3.78])
def test_wrong_height(tmp_path, height):
    layout, _ = fake_layout(height=height)
    expect_error(tmp_path, layout, "height")


@pytest.mark.parametrize("width", [1.915, 1.925, 0.24])
def test_width_off_site(tmp_path, width):
    layout, _ = fake_layout(width=width)
    expect_error(tmp_path, layout, "not a multiple")


def test_boundary_off_origin(tmp_path):
    layout, top = fake_layout(boundary=False)
    add_box(layout, top, "prBoundary", 0.48, 0, 2.4, 7.56)
    expect_error(tmp_path, layout, "not at the origin")


def test_boundary_not_rectangle(tmp_path):
    layout, top = fake_layout()
    add_box(layout, top, "prBoundary", 1.92, 0, 2.4, 3.78)
    expect_error(tmp_path, layout, "not a single rectangle")


def test_label_on_drawing_only(tmp_path):
    layout, top = full_layout()
    add_label(layout, top, "Metal2", "B", 1.1, 2.0)
    expect_error(tmp_path, layout, "'B' .* lies on no pin shape")


def test_label_on_other_metal(tmp_path):
    layout, top = full_layout()
    add_label(layout, top, "Metal1", "A", 0.5, 1.5)
    expect_error(tmp_path, layout, "'A' .* on Metal1 lies on no pin shape")


def test_label_just_outside_pin(tmp_path):
    layout, top = full_layout()
    add_label(layout, top, "Metal2", "A", 0.401, 3.001)
    expect_error(tmp_path, layout, "lies on no pin shape")


def test_label_on_pin_edge(tmp_path):
    layout, top = full_layout()
    add_label(layout, top, "Metal2", "A", 0.4, 3.0)
    write_lef([save(layout, tmp_path / "tessera_fake_1.gds")], tmp_path / "out.lef")


def test_unlabelled_metal2_pin_shape_is_obstruction(tmp_path):
    layout, top = full_layout()
    add_pin(layout, top, "Metal2", 1.5, 1.0, 1.7, 3.0)
    gds = tmp_path / "tessera_fake_1.gds"
    layout.write(str(gds))
    out = tmp_path / "out.lef"
    write_lef([gds], out)
    text = out.read_text()
    obstruction = text[text.index("  OBS"):]
    assert "RECT 1.5 1 1.7 3 ;" in obstruction
    assert "RECT 1.5 1 1.7 3 ;" not in text[:text.index("  OBS")]


def test_unlabelled_metal3_pin_shape(tmp_path):
    layout, top = full_layout()
    add_pin(layout, top, "Metal3", 0.2, 3.0, 1.7, 3.3)
    expect_error(tmp_path, layout, "Metal3 pin shape .* has no label")


def test_unlabelled_second_rail(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tessera_fake_1")
    add_box(layout, top, "prBoundary", 0, 0, 1.92, 7.56)
    add_pin(layout, top, "Metal1", 0, -0.22, 1.92, 0.22, "VSS")
    add_pin(layout, top, "Metal1", 0, 7.34, 1.92, 7.78)
    expect_error(tmp_path, layout, "Metal1 pin shape .* has no label")


def test_two_labels_on_one_shape(tmp_path):
    layout, top = full_layout()
    add_label(layout, top, "Metal2", "B", 0.5, 2.5)
    expect_error(tmp_path, layout, "different labels A, B")


def test_two_labels_on_touching_shapes(tmp_path):
    layout, top = full_layout()
    add_pin(layout, top, "Metal2", 0.9, 1.8, 0.95, 2.0, "B", (0.95, 1.9))
    expect_error(tmp_path, layout, "different labels A, B")


def test_two_labels_in_both_orders(tmp_path):
    layout, top = full_layout()
    add_label(layout, top, "Metal3", "AA", 0.2, 6.1)
    expect_error(tmp_path, layout, "different labels AA, VBN")


def test_same_label_on_two_metals(tmp_path):
    layout, top = full_layout()
    add_pin(layout, top, "Metal1", 0.4, 1.0, 0.6, 1.5, "A")
    write_lef([save(layout, tmp_path / "tessera_fake_1.gds")], tmp_path / "out.lef")
    macro = parse_lef(tmp_path / "out.lef")["tessera_fake_1"]
    assert list(macro["pins"]["A"]) == ["Metal1", "Metal2"]


def test_invalid_label(tmp_path):
    layout, top = full_layout()
    add_label(layout, top, "Metal2", "A B", 0.5, 2.5)
    expect_error(tmp_path, layout, "not a valid pin name")


def test_non_manhattan_metal(tmp_path):
    layout, top = full_layout()
    triangle = db.DPolygon([db.DPoint(1.2, 4.0), db.DPoint(1.6, 4.0), db.DPoint(1.6, 4.4)])
    top.shapes(layout.layer(*LAYERS["Metal2"])).insert(triangle)
    expect_error(tmp_path, layout, "non-Manhattan shape on Metal2")


def test_metal1_outside_the_cell(tmp_path):
    layout, top = full_layout()
    add_box(layout, top, "Metal1", 1.8, 2.0, 2.1, 2.3)
    expect_error(tmp_path, layout, "Metal1 outside the cell")


def test_off_grid_coordinate(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.0005
    top = layout.create_cell("tessera_fake_1")
    add_box(layout, top, "prBoundary", 0, 0, 1.92, 7.56)
    add_pin(layout, top, "Metal1", 0, -0.22, 1.92, 0.22, "VSS")
    add_box(layout, top, "Metal2", 1.0005, 1.0, 1.2, 3.0)
    expect_error(tmp_path, layout, "off the 0.001 um grid")


def test_missing_file(tmp_path):
    with pytest.raises(LefError, match="cannot read the file"):
        write_lef([tmp_path / "tessera_fake_1.gds"], tmp_path / "out.lef")


def test_empty_file(tmp_path):
    path = tmp_path / "tessera_fake_1.gds"
    path.write_bytes(b"")
    with pytest.raises(LefError, match="not a GDS stream"):
        write_lef([path], tmp_path / "out.lef")


def test_garbled_file(tmp_path):
    path = tmp_path / "tessera_fake_1.gds"
    path.write_text("MACRO tessera_fake_1\n")
    with pytest.raises(LefError, match="not a GDS stream"):
        write_lef([path], tmp_path / "out.lef")


def test_truncated_file(tmp_path):
    path = fake_gds(tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(LefError, match="cannot read the GDS"):
        write_lef([path], tmp_path / "out.lef")


def test_duplicate_cell(tmp_path):
    path = fake_gds(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    copy = other / path.name
    copy.write_bytes(path.read_bytes())
    with pytest.raises(LefError, match="also read from"):
        write_lef([path, copy], tmp_path / "out.lef")


def test_no_files(tmp_path):
    with pytest.raises(LefError, match="no GDS files"):
        write_lef([], tmp_path / "out.lef")


def test_layer_table(tmp_path):
    layers = load_layers()
    assert layers["Metal2_pin"] == (10, 2)
    assert layers["Metal3_text"] == (30, 25)
    assert layers["prBoundary"] == (189, 4)

    with pytest.raises(LefError, match="cannot load"):
        load_layers(tmp_path / "missing.toml")

    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[layers\nMetal1 = 8\n")
    with pytest.raises(LefError, match="cannot load"):
        load_layers(garbled)

    flat = tmp_path / "flat.toml"
    flat.write_text("layers = 5\n")
    with pytest.raises(LefError, match=r"no \[layers\] table"):
        load_layers(flat)

    full = (ROOT / "tech" / "rules.toml").read_text()
    partial = tmp_path / "partial.toml"
    partial.write_text(full.replace("Metal1_pin = [8, 2]\n", ""))
    with pytest.raises(LefError, match="Metal1_pin is missing"):
        load_layers(partial)

    wrong = tmp_path / "wrong.toml"
    wrong.write_text(full.replace("Metal2 = [10, 0]", "Metal2 = 10"))
    with pytest.raises(LefError, match="layer Metal2 .* is not"):
        load_layers(wrong)
