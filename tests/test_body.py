# Universal body drawing

from types import SimpleNamespace

import klayout.db as db
import pytest

from tessera.cells import program
from tessera.layout.body import LOW_COLUMNS, Body, body_sites, build
from tessera.layout.draw import Canvas, load_tables
from tessera.layout.frame import side_clearance
from tessera.programs import GATES, level_columns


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


def bare_body():
    rules, template = load_tables()
    canvas = Canvas("bare", rules["layers"], rules["rules"]["grid"])
    body = Body(canvas, rules, template)
    body.draw()
    return body, canvas, rules["rules"]


def site_problems(canvas, rules, x, y):
    half = rules["V1_a"] / 2
    site = db.Region(db.Box(*(int(round(value * 1000)) for value in (x - half, y - half, x + half, y + half))))
    metal1 = canvas.region("Metal1").merged()
    metal2 = canvas.region("Metal2").merged()
    problems = []
    if len([shape for shape in metal1.each() if not (db.Region(shape) & site).is_empty()]) != 1:
        problems.append("not on exactly one Metal1 shape")
    if len([shape for shape in metal2.each() if not (db.Region(shape) & site).is_empty()]) != 1:
        problems.append("not on exactly one Metal2 shape")
    if not (site.sized(int(round(rules["V1_c"] * 1000))) - metal1).is_empty():
        problems.append("Metal1 does not enclose it")
    if not (site.sized(int(round(rules["Mn_c"] * 1000))) - metal2).is_empty():
        problems.append("Metal2 does not enclose it")
    if (canvas.region("Via1") & site.sized(int(round(rules["V1_b"] * 1000)))).count():
        problems.append("a fixed Via1 is too near")
    return problems


def test_every_gate_reaches_every_column_of_its_level():
    body, canvas, rules = bare_body()
    low, top = body.low_column_x(), body.top_column_x()
    count = 0
    for gate in GATES:
        xs = low if gate.split(".")[0] in {"bot", "mid0", "mid1"} else top
        for column in level_columns(gate):
            problems = site_problems(canvas, rules, xs[column], body.stubs[gate])
            assert not problems, f"{gate} on {column}: {problems}"
            count += 1
    print(f"body: {count} via sites reach their stubs and columns")
    assert count == 2 * 4 + 4 * 4 + 8 * 8


def test_site_off_its_stub_is_refused():
    body, canvas, rules = bare_body()
    x = body.top_column_x()["TOP0"]
    assert not site_problems(canvas, rules, x, body.stubs["top0.neg"])
    # Half a gate pitch off the stub the site lands on a strip's gap, not on Metal1
    assert site_problems(canvas, rules, x, body.stubs["top0.neg"] + 0.255)


def test_split_columns_keep_their_halves():
    body, canvas, rules = bare_body()
    middle = body.middle
    for lower, upper in LOW_COLUMNS:
        if lower == upper:
            continue
        assert body.pin_spans[lower] < middle < body.pin_spans[upper]
        assert body.split_rails == {**body.split_rails, lower: 0, upper: body.height}
