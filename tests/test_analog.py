# Analog cell layout from a schematic

from pathlib import Path

import klayout.db as db
import pytest

from tessera.layout.analog import FINGER_LIMIT, AnalogCell, build_cell, chains, placement
from tessera.layout.draw import Canvas, load_tables
from tessera.netlist import Device, read_subcircuit

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests" / "cases" / "analog" / "small.cdl"


def write(tmp_path, text, name="cell.cdl"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_devices_units_and_continuations():
    circuit = read_subcircuit(SMALL, "tessera_small_1")
    print(f"read {len(circuit.devices)} devices")
    assert circuit.ports == ["VBN", "VDD", "VSS"]
    devices = {device.name: device for device in circuit.devices}
    assert devices["MN2"].l == 1.0 and devices["MN2"].w == 1.0
    assert devices["MP1"].kind == "pmos" and devices["MP1"].total_width == 4.0
    assert devices["XR1"].kind == "rhigh" and devices["XR1"].nodes == ("VDD", "mid", "VSS")
    assert devices["XR3"].kind == "rppd"
    assert len(devices) == 9


@pytest.mark.parametrize("line, message", [
    ("MX a b c VSS sg13_lv_nmos w=1q l=1u", "unit"),
    ("MX a b c VSS sg13_lv_nmos l=1u", "has no w"),
    ("MX a b c VSS nfet_nokit w=1u l=1u", "cannot draw"),
    ("MX a b VSS sg13_lv_nmos w=1u l=1u", "drain, gate, source and bulk"),
    ("XR a VSS rppd w=0.5u l=1u", "two ends and a body"),
    ("C1 a b 1f", "cannot read"),
])
def test_garbled_devices_fail(tmp_path, line, message):
    path = write(tmp_path, f".SUBCKT tessera_x_1 VBN VDD VSS\n{line}\n.ENDS\n")
    with pytest.raises(ValueError, match=message):
        read_subcircuit(path, "tessera_x_1")


def test_missing_subcircuit_or_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no .subckt"):
        read_subcircuit(SMALL, "tessera_other_1")
    with pytest.raises(ValueError, match="cannot read"):
        read_subcircuit(tmp_path / "absent.cdl", "tessera_small_1")
    with pytest.raises(ValueError, match="no devices"):
        read_subcircuit(write(tmp_path, ".SUBCKT tessera_x_1 VBN VDD VSS\n.ENDS\n"), "tessera_x_1")


def test_series_resistors_become_one_chain():
    circuit = read_subcircuit(SMALL, "tessera_small_1")
    resistors = [device for device in chains(circuit, 5.3) if device.kind in ("rppd", "rhigh")]
    print(f"resistor chains: {[(device.name, device.l, device.m) for device in resistors]}")
    rhigh = [device for device in resistors if device.kind == "rhigh"]
    assert len(rhigh) == 1 and rhigh[0].l == 7.0 and set(rhigh[0].nodes[:2]) == {"VDD", "in"}
    # One segment for each resistor of the chain, more only where one is longer than the height allows
    assert rhigh[0].m == 2
    assert [device.m for device in chains(circuit, 3.5) if device.kind == "rhigh"] == [3]
    # A chain never runs through a resistor of the other kind
    assert [device.name for device in resistors if device.kind == "rppd"] == ["XR3"]


def test_closed_resistor_loop_fails(tmp_path):
    ring = "\n".join(f"XR{index} n{index} n{(index + 1) % 3} VSS rhigh w=0.5u l=2u" for index in range(3))
    path = write(tmp_path, f".SUBCKT tessera_x_1 VBN VDD VSS\n{ring}\nMN1 VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u\n.ENDS\n")
    with pytest.raises(ValueError, match="close a loop"):
        chains(read_subcircuit(path, "tessera_x_1"), 5.0)


def test_placement_follows_connections():
    a = Device("A", "nmos", ("x", "g", "VSS", "VSS"), 1, 1)
    b = Device("B", "nmos", ("y", "h", "VSS", "VSS"), 1, 1)
    c = Device("C", "nmos", ("x", "x", "VSS", "VSS"), 1, 1)
    assert [device.name for device in placement([a, b, c])] == ["A", "C", "B"]
    assert [device.name for device in placement([b, a, c])] == ["B", "A", "C"]


def test_finger_count_at_the_limit():
    rules, template = load_tables()
    cell = AnalogCell(Canvas("probe", rules["layers"], rules["rules"]["grid"]), rules, template, 10)
    limit = FINGER_LIMIT["nmos"]
    assert cell.fingers(Device("A", "nmos", ("d", "g", "s", "VSS"), limit, 1)) == 1
    assert cell.fingers(Device("A", "nmos", ("d", "g", "s", "VSS"), limit + 0.005, 1)) == 2


def test_small_cell_is_drawn_on_whole_sites():
    canvas = build_cell("tessera_small_1", SMALL)
    boundary = canvas.region("prBoundary").bbox()
    print(f"small cell: {boundary.width() / 1000} um wide")
    assert boundary.height() == 7560 and boundary.width() % 480 == 0
    assert not canvas.region("NWell").is_empty()
    # Both VBN bars are joined inside the cell
    bars = canvas.region("Metal3").merged()
    joins = canvas.region("Via2") & bars
    assert joins.count() >= 2


def test_every_pin_reaches_its_track(tmp_path):
    from tessera import floating
    path = tmp_path / "tessera_small_1.gds"
    build_cell("tessera_small_1", SMALL).write(path)
    assert floating.main([str(path)]) == 0


def test_wrong_bulk_and_lone_net_fail(tmp_path):
    text = SMALL.read_text()
    bulk = write(tmp_path, text.replace("MN1 out in VSS VSS", "MN1 out in VSS VDD"))
    with pytest.raises(ValueError, match="bulk on VDD"):
        build_cell("tessera_small_1", bulk)
    lone = write(tmp_path, text.replace("MN3 VBN VBN VSS", "MN3 VBN lone VSS"), "lone.cdl")
    with pytest.raises(ValueError, match="only one pin"):
        build_cell("tessera_small_1", lone)
    ports = write(tmp_path, text.replace("VBN VDD VSS\n", "VDD VSS\n", 1), "ports.cdl")
    with pytest.raises(ValueError, match="no port VBN"):
        build_cell("tessera_small_1", ports)


def test_fingers_of_one_size_match_across_devices():
    rules, template = load_tables()
    cell = AnalogCell(Canvas("probe", rules["layers"], rules["rules"]["grid"]), rules, template, 10)
    single = Device("A", "pmos", ("d", "g", "s", "VDD"), 2.0, 2.0, m=1)
    quad = Device("B", "pmos", ("d", "g", "s", "VDD"), 2.0, 2.0, m=4)
    print(f"fingers: {cell.fingers(single)} and {cell.fingers(quad)}")
    assert cell.fingers(quad) == 4 * cell.fingers(single)
    assert single.total_width / cell.fingers(single) == quad.total_width / cell.fingers(quad)


def test_wide_nmos_lies_flat_and_narrow_stands():
    rules, template = load_tables()
    cell = AnalogCell(Canvas("probe", rules["layers"], rules["rules"]["grid"]), rules, template, 10)
    tail = Device("T", "nmos", ("t", "VBN", "ts", "VSS"), 8.0, 0.5, ng=2)
    narrow = Device("N", "nmos", ("t", "g", "ts", "VSS"), FINGER_LIMIT["nmos"], 0.5)
    long = Device("L", "nmos", ("t", "g", "ts", "VSS"), 4.0, 20.0)
    assert cell.lies_flat(tail) and cell.stack_fingers(tail) >= 2
    assert not cell.lies_flat(narrow)
    # A gate longer than the half stands, split in narrow fingers
    assert not cell.lies_flat(long) and cell.fingers(long) == 2
