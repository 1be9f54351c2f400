# End-fed strip study

import pytest

from study.body import simulate
from study.strip import deck, hand, kit, run
from study.strip.deck import DeckError, Geometry
from study.strip.kit import KitError
from study.strip.run import StripError

GEOMETRY = Geometry()
SHEETS = kit.Sheets("probe", 7.0, 7.0, 17.0, 3.1e-3, 0.3e-6)

ITF = """\
CONDUCTOR GatPoly           {THICKNESS=0.160  WMIN=0.13 SMIN=0.18 RPSQ=7.0 LAYER_TYPE=GATE}
CONDUCTOR  Activ   \t        {THICKNESS=0.398  WMIN=0.15 SMIN=0.21 RPSQ=1 LAYER_TYPE=DIFFUSION}
VIA ContIntActiv            { FROM=Activ\t   TO=Metal1 \t   AREA=0.0256 RPV=17.0 }
VIA Cont                    { FROM=GatPoly\t TO=Metal1 \t   AREA=0.0256 RPV=15.0 }
"""

CORNERS = """\
.LIB res_typ
  .param rsh_rsil  = 7.0
.ENDL res_typ
.LIB res_wcs
  .param rsh_rsil  = 7.98
.ENDL res_wcs
"""

MODELS = """\
.model rmod_rsil r3_cmc
+rsh=rsh_rsil
+tc1=3100e-6
+tc2=0.3e-6
.model rmod_rppd r3_cmc
+tc1=170e-6
"""

EXTRACT = """\
variants (),(lvs)
 contact alldiffcont   17000
variants (hrhc),(hrlc)
 contact alldiffcont   22000
variants (lrhc),(lrlc)
 contact alldiffcont   8000
"""


def good_output(**changes):
    values = {"on_lumped": 3.98e-05, "on_endfed": 3.91e-05, "on_gatefed": 3.98e-05, "on_equivalent": 3.91e-05,
              "drop_source": 1.72e-03, "drop_drain": 1.56e-03}
    for variant in run.VARIANTS:
        values.update({f"swing_{variant}_a": 0.297, f"swing_{variant}_b": -0.297,
                       f"delay_{variant}_fall": 95e-12, f"delay_{variant}_rise": 95e-12})
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None)


def test_geometry_comes_from_the_rule_table():
    assert Geometry.from_rules() == GEOMETRY
    assert GEOMETRY.contacts(1.5) == 4
    assert GEOMETRY.contacts(6.0) == 18
    # One pitch more is exactly one more contact
    assert GEOMETRY.contacts(0.16 + 0.34) == 2
    assert GEOMETRY.contacts(0.16 + 0.34 - 0.001) == 1
    with pytest.raises(DeckError):
        GEOMETRY.contacts(0.15)


def test_ladder_values_by_hand():
    values = deck.ladder(GEOMETRY, SHEETS, 24)
    print(values)
    assert values.contacted_slices == 6
    assert values.drain_strip == pytest.approx(7.0 * 0.25 / 0.38)
    assert values.source_strip == pytest.approx(7.0 * 0.25 / 0.34)
    assert values.poly == pytest.approx(7.0 * 0.25 / 0.13)
    assert values.gate_feed == pytest.approx(values.poly / 2)
    # Four contacts shared by six slices
    assert values.source_contact == pytest.approx(17.0 / 4 * 6)
    assert deck.lumped_contact(GEOMETRY, SHEETS) == pytest.approx(17.0 / 18)


def test_shorter_contact_row():
    geometry = Geometry.from_rules(contacted=1.0)
    values = deck.ladder(geometry, SHEETS, 24)
    assert values.contacted_slices == 4
    assert values.source_contact == pytest.approx(17.0 / 3 * 4)
    assert hand.far_end_drop(40e-6, 7.0, 0.34, 1e-9, geometry) == pytest.approx(40e-6 * 5 / 6 * 7 * 5 / 0.34 / 2, rel=1e-4)


@pytest.mark.parametrize("slices", [0, 10, 2.5, -4])
def test_slices_must_put_an_edge_at_the_contacts(slices):
    with pytest.raises(DeckError):
        deck.ladder(GEOMETRY, SHEETS, slices)


def test_sliced_device_netlist():
    values = deck.ladder(GEOMETRY, SHEETS, 8)
    lines = deck.sliced_device("x", "out", "in", "tail", GEOMETRY, values)
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 8
    assert all(line.endswith("sg13_lv_nmos w=6u l=0.13u m=0.125") for line in devices)
    assert devices[0].split()[1:4] == ["x_d1", "x_g1", "x_s1"]

    resistors = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("R")}
    assert resistors["Rx_rs3"] == ["x_s3", "x_s4", f"{7.0 * 0.75 / 0.34:.6g}"]
    assert resistors["Rx_rd7"][:2] == ["x_d7", "x_d8"]
    # Contacts on slices 1 and 2 only, the gate from beyond slice 8
    assert resistors["Rx_cd1"][:2] == ["out", "x_d1"] and resistors["Rx_cs2"][:2] == ["x_s2", "tail"]
    assert "Rx_cd3" not in resistors and "Rx_cs3" not in resistors
    assert resistors["Rx_gf"][:2] == ["in", "x_g8"]
    assert len(resistors) == 3 * 7 + 2 * 2 + 1


def test_resistors_are_floored_and_never_negative():
    assert deck.resistor("a", "n1", "n2", 0.0).split()[-1] == "0.001"
    with pytest.raises(DeckError):
        deck.resistor("a", "n1", "n2", -1.0)


def test_bench_sets_the_corner_and_the_inputs():
    text = deck.bench("ss", SHEETS, 8, GEOMETRY, transient=False)
    lines = text.splitlines()
    assert lines[0].startswith("* End-fed strip bench, ss 1.08 V 125 C")
    assert ".lib cornerMOSlv.lib mos_ss" in lines and ".temp 125" in lines
    assert "Vdd vdd 0 1.08" in lines
    assert any(line.startswith("Vinp inp 0 pwl(0 1.08 1e-09 1.08 1.02e-09 0.83") for line in lines)
    assert "Ilumped_tail lumped_t 0 4e-05" in lines and "Rendfed_ly vdd endfed_y 7500" in lines
    assert "Cgatefed_yn gatefed_yn 0 1e-14" in lines
    assert not any(line.startswith("tran") for line in lines)
    assert "tran 1e-12 4e-09 0 1e-12" in deck.bench("tt", SHEETS, 8, GEOMETRY).splitlines()
    with pytest.raises(DeckError):
        deck.bench("ff", SHEETS, 8, GEOMETRY)
    with pytest.raises(DeckError):
        deck.header("tt", kit_name="nokit")


def test_sheets_follow_the_temperature():
    hot = SHEETS.at(125)
    assert hot.activ == pytest.approx(7.0 * (1 + 3.1e-3 * 98 + 0.3e-6 * 98 ** 2))
    assert hot.poly == pytest.approx(hot.activ)
    assert hot.contact == 17.0
    assert SHEETS.at(27) == SHEETS


def test_kit_values_are_read():
    sets = kit.resistance_sets()
    print(sets)
    assert (sets["typical"].activ, sets["typical"].poly, sets["typical"].contact) == (7.0, 7.0, 17.0)
    assert (sets["high"].activ, sets["high"].contact) == (7.98, 22.0)
    assert (sets["itf"].activ, sets["itf"].poly, sets["itf"].contact) == (1.0, 7.0, 17.0)
    assert sets["typical"].tc1 == pytest.approx(3.1e-3)
    with pytest.raises(KitError, match="cannot read"):
        kit.resistance_sets("nokit")


def test_kit_files_are_parsed(tmp_path):
    (tmp_path / "a.itf").write_text(ITF)
    (tmp_path / "c.lib").write_text(CORNERS)
    (tmp_path / "m.lib").write_text(MODELS)
    (tmp_path / "e.tech").write_text(EXTRACT)
    assert kit.itf_values(tmp_path / "a.itf") == {"activ": 1.0, "poly": 7.0, "contact": 17.0, "poly_contact": 15.0}
    assert kit.rsil_sheets(tmp_path / "c.lib") == {"res_typ": 7.0, "res_wcs": 7.98}
    assert kit.rsil_coefficients(tmp_path / "m.lib") == (3100e-6, 0.3e-6)
    assert kit.contact_corners(tmp_path / "e.tech") == {"typical": 17.0, "high": 22.0}


@pytest.mark.parametrize("name, text, reader, message", [
    ("a.itf", ITF.replace("CONDUCTOR  Activ", "CONDUCTOR  Active"), kit.itf_values, "Activ"),
    ("a.itf", ITF.replace("RPV=17.0", "RPV=x17"), kit.itf_values, "ContIntActiv"),
    ("a.itf", ITF.replace("RPSQ=7.0", "RPSQ=0"), kit.itf_values, "not positive"),
    ("c.lib", CORNERS.replace("res_wcs", "res_bcs"), kit.rsil_sheets, "res_wcs"),
    ("c.lib", CORNERS.replace("7.98", "7.9.8"), kit.rsil_sheets, "not a number"),
    ("m.lib", MODELS.replace("+tc2=0.3e-6\n", ""), kit.rsil_coefficients, "tc2"),
    ("m.lib", MODELS.replace("rmod_rsil", "rmod_rsilx"), kit.rsil_coefficients, "rmod_rsil"),
    ("e.tech", EXTRACT.replace("22000", ""), kit.contact_corners, "high"),
])
def test_garbled_kit_files_fail(tmp_path, name, text, reader, message):
    path = tmp_path / name
    path.write_text(text)
    with pytest.raises(KitError, match=message):
        reader(path)
    with pytest.raises(KitError, match="cannot read"):
        reader(tmp_path / "absent")


def test_figures_are_read():
    values = run.figures(good_output())
    assert values["on_endfed"] == 3.91e-05
    assert values["swing_gatefed_b"] == -0.297
    assert len(values) == len(run.required_figures())


@pytest.mark.parametrize("output", [
    "",
    good_output(delay_endfed_rise=None),
    good_output(on_lumped="nan"),
    good_output(drop_source="1.2.3"),
    good_output(on_gatefed="inf"),
    good_output() + "\non_endfed = 3.5e-05",
    good_output() + "\nWarning from checkvalid: vector on_thing is not available or has zero length.",
])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(StripError):
        run.figures(output)


@pytest.mark.parametrize("first, second", [(0.30, -0.29), (0.29, -0.30)])
def test_least_swing_in_either_order(first, second):
    assert run.swing(first, second) == pytest.approx(0.29)


@pytest.mark.parametrize("first, second", [(-0.30, 0.29), (0.30, 0.29), (0.0, -0.3)])
def test_swapped_sense_fails(first, second):
    with pytest.raises(StripError, match="sense"):
        run.swing(first, second)


@pytest.mark.parametrize("fall, rise", [(90e-12, 95e-12), (95e-12, 90e-12)])
def test_greatest_delay_in_either_order(fall, rise):
    assert run.delay(fall, rise) == pytest.approx(95e-12)


@pytest.mark.parametrize("fall, rise", [(-1e-12, 95e-12), (95e-12, 0.0), (95e-12, 1.6e-9)])
def test_delay_outside_the_window_fails(fall, rise):
    with pytest.raises(StripError):
        run.delay(fall, rise)


@pytest.mark.parametrize("swing_mv, delay_percent, over", [
    (2.0, 2.0, False), (-2.0, -2.0, False),
    (2.01, 0.0, True), (-2.01, 0.0, True),
    (0.0, 2.01, True), (0.0, -2.01, True),
])
def test_verdict_limits(swing_mv, delay_percent, over):
    assert run.exceeds({"swing_change_mv": swing_mv, "delay_change_percent": delay_percent}) is over


def test_summary_of_one_run():
    row = run.summarize(run.figures(good_output(swing_endfed_b=-0.2968, delay_endfed_fall=96e-12,
                                                delay_gatefed_rise=95.8e-12)))
    print(row)
    assert row["on_change_percent"] == pytest.approx(100 * (3.91 / 3.98 - 1))
    assert row["swing_change_mv"] == pytest.approx(-0.2)
    assert row["delay_change_ps"] == pytest.approx(1.0)
    assert row["delay_change_percent"] == pytest.approx(100 / 95)
    assert row["gate_change_ps"] == pytest.approx(0.8)
    with pytest.raises(StripError, match="on-current"):
        run.summarize(run.figures(good_output(on_equivalent=-1e-6)))


def test_hand_numbers():
    # 4.5 um of 0.34 um strip beyond the contacts
    assert hand.squares(4.5, 0.34) == pytest.approx(13.235, abs=1e-3)
    assert hand.strip_resistance(7.0, 4.5, 0.34) == pytest.approx(92.647, abs=1e-3)
    # With perfect contacts the far end sits half the strip's drop up, for the 30 of 40 uA that enter there
    assert hand.far_end_drop(40e-6, 7.0, 0.34, 1e-9, GEOMETRY) == pytest.approx(30e-6 * 92.647 / 2, rel=1e-4)
    assert hand.mean_rise(40e-6, 7.0, 0.34, 1e-9, GEOMETRY) == pytest.approx(0.75 * 40e-6 / 6 * 7 / 0.34 * 4.5 ** 2 / 3,
                                                                              rel=1e-4)
    # The contact row of four cuts over 1.5 um acts as 11.56 ohm, against 4.25 ohm for the cuts alone
    assert hand.contact_row(7.0, 0.34, 17.0, 4, 1.5) == pytest.approx(11.56, abs=0.01)
    assert hand.far_end_drop(40e-6, 7.0, 0.34, 17.0, GEOMETRY) == pytest.approx(1.779e-3, rel=1e-3)


@pytest.mark.parametrize("ratio, passes", [(1.24, True), (1 / 1.24, True), (1.26, False), (1 / 1.26, False)])
def test_hand_check_stops_just_past_its_limit(ratio, passes):
    expected = hand.far_end_drop(39e-6, 7.0, 0.34, 17.0, GEOMETRY)
    drain = hand.far_end_drop(39e-6, 7.0, 0.38, 17.0, GEOMETRY)
    values = {"on_endfed": 39e-6, "drop_source": expected / ratio, "drop_drain": drain}
    sheets = kit.Sheets("probe", 7.0, 7.0, 17.0, 0.0, 0.0)
    if passes:
        run.hand_check(values, sheets, 25, GEOMETRY)
    else:
        with pytest.raises(StripError, match="source"):
            run.hand_check(values, sheets, 25, GEOMETRY)


@pytest.mark.parametrize("simulated, expected, passes", [
    (-1.80, -1.80 * 1.24, True), (-1.80, -1.80 / 1.24, True),
    (-1.80, -1.80 * 1.26, False), (-1.80, -1.80 / 1.26, False), (0.0, -1.8, False), (1.8, 1.8, False),
])
def test_current_check_stops_just_past_its_limit(simulated, expected, passes):
    row = {"on_change_percent": simulated, "on_equivalent_percent": expected}
    if passes:
        run.current_check(row)
    else:
        with pytest.raises(StripError):
            run.current_check(row)


def operating_point(tmp_path, sheets, slices=8):
    output = simulate.run(deck.bench("tt", sheets, slices, GEOMETRY, transient=False), tmp_path, name="op")
    names = [f"on_{variant}" for variant in ("lumped", "endfed", "gatefed")] + ["drop_source"]
    return run.figures(output, names)


def test_zero_resistance_slices_give_the_lumped_current(tmp_path):
    values = operating_point(tmp_path, deck.zero_sheets())
    print(values)
    assert values["on_lumped"] == pytest.approx(39.8e-6, rel=0.02)
    assert values["on_endfed"] == pytest.approx(values["on_lumped"], rel=0.005)
    assert values["on_gatefed"] == pytest.approx(values["on_lumped"], rel=0.005)


def test_end_fed_strips_lose_current(tmp_path):
    values = operating_point(tmp_path, SHEETS)
    print(values)
    change = values["on_endfed"] / values["on_lumped"] - 1
    assert -0.03 < change < -0.01
    assert values["drop_source"] == pytest.approx(
        hand.far_end_drop(values["on_endfed"], SHEETS.at(25).activ, 0.34, 17.0, GEOMETRY), rel=0.1)


def test_missing_transient_figures_fail(tmp_path):
    output = simulate.run(deck.bench("tt", SHEETS, 4, GEOMETRY, transient=False), tmp_path, name="op")
    with pytest.raises(StripError, match="no swing_lumped_a"):
        run.figures(output)


def test_missing_vector_fails(tmp_path):
    text = deck.bench("tt", SHEETS, 4, GEOMETRY, transient=False).replace("print on_endfed", "print on_nothing")
    output = simulate.run(text, tmp_path, name="broken")
    with pytest.raises(StripError, match="on_nothing is not available"):
        run.figures(output, ["on_lumped"])


def test_failed_simulation_fails(tmp_path):
    text = deck.bench("tt", SHEETS, 4, GEOMETRY, transient=False).replace("Xlumped_p ", "Xlumped_p nowhere ")
    with pytest.raises(simulate.SimulationError):
        simulate.run(text, tmp_path, name="broken")
