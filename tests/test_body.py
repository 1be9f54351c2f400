# Universal body drawing

from types import SimpleNamespace

import pytest

from tessera.layout.body import SITES, build
from tessera.programs import program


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
    assert (boundary.width(), boundary.height()) == (SITES * 480, 7560)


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
