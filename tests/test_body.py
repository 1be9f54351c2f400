# Universal body drawing

from types import SimpleNamespace

import pytest

from tessera.cells import program
from tessera.layout.body import body_sites, build
from tessera.layout.draw import Canvas, load_tables
from tessera.layout.frame import side_clearance


def labels(canvas, layer=(10, 25)):
    index = canvas.layout.layer(*layer)
    return {shape.text_string for shape in canvas.cell.shapes(index).each() if shape.is_text()}


@pytest.mark.parametrize("name, ports", [
    ("tessera_buf_1", {"A", "A_N", "Y", "Y_N"}),
    ("tessera_mux2_1", {"A0", "A0_N", "A1", "A1_N", "S", "S_N", "Y", "Y_N"}),
])
def test_port_labels_follow_the_program(name, ports):
    canvas = build(program(name))
    print(f"{name}: {sorted(labels(canvas))}")
    assert labels(canvas) == ports
    assert labels(canvas, (8, 25)) == {"VDD", "VSS"}
    assert labels(canvas, (30, 25)) == {"VBN"}


def test_frame_is_whole_sites():
    canvas = build(program("tessera_buf_1"))
    boundary = canvas.region("prBoundary").bbox()
    sites = body_sites(*load_tables())
    print(f"body: {sites} sites")
    assert (boundary.width(), boundary.height()) == (sites * 480, 7560)


def test_programs_differ_by_their_via_count():
    counts = {}
    for name in ("tessera_buf_1", "tessera_mux2_1"):
        counts[name] = build(program(name)).region("Via1").count()
    # one via per gate and per tied column, plus the fixed vias
    buf, mux = program("tessera_buf_1"), program("tessera_mux2_1")
    assert counts["tessera_buf_1"] - counts["tessera_mux2_1"] == len(buf.tied) - len(mux.tied)


def test_column_out_of_reach_fails():
    good = program("tessera_buf_1")
    gates = dict(good.gates, **{"bot.0": "TOP0"})
    bad = SimpleNamespace(name=good.name, gates=gates, tied=good.tied, labels=good.labels)
    with pytest.raises(ValueError, match="cannot reach"):
        build(bad)
    assert program("tessera_buf_1").gates["bot.0"] == "HI"


def test_side_clearance_limit():
    rules, template = load_tables()
    least = rules["rules"]["EXTB_c"] + template["neighbour"]["psd_overhang"]
    width = 22.08
    assert side_clearance(width, width - least, rules, template) is None
    assert side_clearance(width, width - least + 0.005, rules, template) is not None


def test_canvas_refuses_empty_and_off_grid_boxes():
    canvas = Canvas("probe", {"Metal1": [8, 0]}, 0.005)
    canvas.box("Metal1", 0, 0, 0.16, 0.16)
    with pytest.raises(ValueError, match="empty"):
        canvas.box("Metal1", 0.2, 0, 0.2, 0.16)
    with pytest.raises(ValueError, match="grid"):
        canvas.box("Metal1", 0, 0, 0.163, 0.16)


def test_tables_missing_or_garbled(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[frame\nheight = ")
    lacking = tmp_path / "lacking.toml"
    lacking.write_text("[frame]\nheight = 7.56\n")
    with pytest.raises(ValueError, match="cannot read"):
        load_tables(template_path=tmp_path / "absent.toml")
    with pytest.raises(ValueError, match="cannot read"):
        load_tables(template_path=garbled)
    with pytest.raises(ValueError, match=r"no \[rails\]"):
        load_tables(template_path=lacking)
