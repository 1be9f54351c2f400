# Netlist editor of the body study

import pytest

from study.body import netedit
from study.body.netedit import NetlistError

# Three-level body in the extractor's format: mux2 program, m10 and m11 left unnamed as the extractor leaves them
BODY = """\
* probe body, extracted by Magic
.subckt probe A0 A0_N A1 A1_N S S_N Y Y_N VBN VDD VSS
X0 Y A1_N m01 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 net_a net_b VSS rppd l=4.6u w=0.5u
X2 Y_N VSS net_3_36_6_85 VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 VSS VBN t VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X4 Y A0_N m00 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 m01 S n0 VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X6 n1 VSS net_3_36_5_87 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X7 m01 A1 Y_N VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X8 net_3_36_5_87 VSS Y VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X9 n1 VSS t VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X10 net_3_36_6_85 VSS Y VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X11 net_3_36_6_85 VSS n1 VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X12 Y_N VSS net_3_36_5_87 VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X13 t VBN VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X14 Y_N net_b VSS rppd l=4.6u w=0.5u
X15 t VDD n0 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X16 m00 A0 Y_N VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X18 net_c Y VSS rppd l=4.6u w=0.5u
X19 n0 S_N m00 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X20 net_a VDD VSS rppd l=4.6u w=0.5u
X21 VDD net_c VSS rppd l=4.6u w=0.5u
Cw0 Y Y_N 2.69013e-15
Cw1 Y net_3_36_5_87 3.8706e-16
Cw2 n0 t 5.3413e-16
Cw3 n1 net_3_36_5_87 4.2748e-16
Cw4 A0 VSS 1.85282e-15
Rfloat0 net_d 0 1e15
.ends probe
"""


def body():
    return netedit.parse(BODY, "probe")


def test_numbers_take_spice_suffixes():
    assert netedit.number("0.76p") == pytest.approx(0.76e-12)
    assert netedit.number("4.38u") == pytest.approx(4.38e-6)
    assert netedit.number("2meg") == pytest.approx(2e6)
    assert netedit.number("1.7114e-15") == pytest.approx(1.7114e-15)
    for garbled in ("", "u4", "4..5", "abc"):
        with pytest.raises(NetlistError):
            netedit.number(garbled)


def test_round_trip_keeps_every_element():
    first = body()
    second = netedit.parse(first.text(), "again")
    print(f"{len(first.elements)} elements")
    assert [element.line() for element in second.elements] == [element.line() for element in first.elements]
    assert second.ports == first.ports


def test_roles_are_found_from_the_outputs_down():
    roles, outputs, levels, tail = netedit.classify(body())
    counts = {role: sum(1 for value in roles.values() if value == role) for role in netedit.ROLES}
    print(counts, outputs, levels)
    assert counts == {"top": 8, "middle": 4, "bottom": 2, "tail": 2}
    assert outputs == ["Y", "Y_N"] and tail == "t"
    assert levels["middle"] == ["n0", "n1"]
    assert roles["X6"] == "middle" and roles["X9"] == "bottom" and roles["X12"] == "top"


def test_resize_scales_junctions_with_the_width():
    netlist = netedit.resize(body(), {"top": 6.0, "middle": 6.0, "tail": 10.0})
    devices = {device.name: device for device in netlist.devices()}
    top, middle, bottom, tail = devices["X0"], devices["X5"], devices["X9"], devices["X3"]
    assert netedit.number(top.params["w"]) == pytest.approx(6e-6)
    assert netedit.number(top.params["ad"]) == pytest.approx(1.14e-12)
    assert netedit.number(top.params["pd"]) == pytest.approx(6.38e-6)
    # Two widths in the perimeter stay two widths
    assert netedit.number(middle.params["pd"]) == pytest.approx(12.68e-6)
    assert netedit.number(bottom.params["w"]) == pytest.approx(4e-6)
    # The tail width is shared by its fingers
    assert netedit.number(tail.params["w"]) == pytest.approx(5e-6)
    assert "widths" in netlist.notes[-1]


def test_perimeter_just_off_a_whole_width_count():
    # 0.02 widths of slack is allowed, just past it is not
    area, width = 0.76e-12, 4e-6
    good = 2 * 0.19e-6 + 1.019 * width
    bad = 2 * 0.19e-6 + 1.021 * width
    assert netedit.junction(area, good, width, 6e-6, "probe")[0] == pytest.approx(1.14e-12)
    with pytest.raises(NetlistError, match="whole number"):
        netedit.junction(area, bad, width, 6e-6, "probe")


def test_resize_refuses_unknown_roles_and_zero_width():
    with pytest.raises(NetlistError, match="unknown roles"):
        netedit.resize(body(), {"load": 2.0})
    with pytest.raises(NetlistError, match="not positive"):
        netedit.resize(body(), {"top": 0.0})


def test_tail_resistor_sits_under_both_fingers():
    netlist = netedit.degenerate(body())
    devices = {device.name: device for device in netlist.devices()}
    assert devices["X3"].nodes[:3] == ["tail_source", "VBN", "t"]
    assert devices["X13"].nodes[:3] == ["t", "VBN", "tail_source"]
    resistor = netlist.devices(netedit.RESISTOR)[-1]
    assert resistor.nodes == ["tail_source", "VSS", "VSS"]
    assert netedit.number(resistor.params["l"]) == pytest.approx(1.69e-6)
    # The tail is still found after the edit
    assert netedit.classify(netlist)[3] == "t"


def test_second_tail_resistor_is_refused():
    netlist = netedit.degenerate(body())
    with pytest.raises(NetlistError, match="resistor already"):
        netedit.degenerate(netlist)


def test_ideal_tail_resistor_must_be_positive():
    netlist = netedit.degenerate(body(), ideal=1e3)
    assert netlist.elements[-1].value == 1e3
    with pytest.raises(NetlistError, match="not positive"):
        netedit.degenerate(body(), ideal=0.0)


def test_two_level_stage_keeps_the_on_branch():
    netlist = netedit.two_level(body())
    names = {device.name for device in netlist.devices()}
    print(sorted(names))
    # Bottom pair, the off middle pair and the top pairs above it are gone
    for gone in ("X9", "X15", "X6", "X11", "X2", "X8", "X10", "X12"):
        assert gone not in names
    roles, outputs, levels, tail = netedit.classify(netlist)
    assert sum(1 for role in roles.values() if role == "top") == 4
    assert levels["middle"] == ["t"]
    capacitors = {element.name: element.nodes for element in netlist.elements if element.kind == "C"}
    assert capacitors["Cw1"] == ["Y", "VSS"]
    assert "Cw2" not in capacitors and "Cw3" not in capacitors
    assert capacitors["Cw0"] == ["Y", "Y_N"]


def test_two_level_refuses_a_bottom_level_in_use():
    text = BODY.replace("X15 t VDD n0", "X15 t C_N n0").replace("X9 n1 VSS t", "X9 n1 C t")
    with pytest.raises(NetlistError, match="level is in use"):
        netedit.two_level(netedit.parse(text, "maj3"))


@pytest.mark.parametrize("change, message", [
    (("X3 VSS VBN t", "X3 VSS BIAS t"), "no level"),
    (("VBN VSS VSS sg13", "BIAS VSS VSS sg13"), "no level"),
    ((" VBN ", " BIAS "), "no device has its gate"),
    (("X13 t VBN VSS", "X13 t VBN n1"), "not one net"),
    (("Cw4 A0 VSS 1.85282e-15", "X30 p A0 q VSS sg13_lv_nmos w=1u l=0.13u"), "no level"),
    (("X18 net_c Y VSS", "X18 net_c VDD VSS"), "not two outputs"),
])
def test_structure_that_is_no_body_fails(change, message):
    text = BODY.replace(*change)
    assert text != BODY
    print(change)
    with pytest.raises(NetlistError, match=message):
        netedit.classify(netedit.parse(text, "probe"))


@pytest.mark.parametrize("change, message", [
    ((".ends probe\n", ""), "no .ends"),
    ((".subckt probe", "* .subckt probe"), "outside the subcircuit"),
    (("Cw4 A0 VSS 1.85282e-15", "Q1 A0 VSS VDD npn"), "unknown element"),
    (("Cw4 A0 VSS 1.85282e-15", "Cw4 A0 VSS"), "cannot read"),
    (("w=4u l=0.5u pre_layout=0\nX4", "w=4u pre_layout=0\nX4"), "with w and l"),
    (("l=4.6u w=0.5u\nX2", "l=4.6u w=0.5u foo\nX2"), "cannot read the instance"),
    (("ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0\nX1",
      "ad=0.76p pd=4.38u as=zz ps=4.38u w=4u l=0.13u pre_layout=0\nX1"), "SPICE number"),
    (("X21 VDD net_c VSS rppd", "X21 VDD net_c VSS rhigh"), "unknown model"),
    (("X21 VDD", "X20 VDD"), "more than once"),
])
def test_garbled_netlist_fails(change, message):
    text = BODY.replace(*change, 1)
    assert text != BODY
    with pytest.raises(NetlistError, match=message):
        netedit.parse(text, "garbled")


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        netedit.read(tmp_path / "absent.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(NetlistError, match="no subcircuit"):
        netedit.read(empty)


def test_command_line_writes_and_fails(tmp_path):
    source = tmp_path / "body.spice"
    source.write_text(BODY)
    out = tmp_path / "edited.spice"
    assert netedit.main([str(source), "-o", str(out), "--top", "6", "--tail-resistor", "rppd"]) == 0
    edited = netedit.read(out)
    assert any(device.model == netedit.RESISTOR and device.nodes[0] == "tail_source" for device in edited.devices(
        netedit.RESISTOR))
    source.write_text(BODY.replace(".ends probe\n", ""))
    assert netedit.main([str(source), "-o", str(tmp_path / "never.spice")]) == 1
    assert not (tmp_path / "never.spice").exists()
