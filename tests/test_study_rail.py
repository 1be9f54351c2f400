# Rail, grid and width figures of the body study

import pytest

from study.body import rail, width
from study.body.rail import RailError

TECH = """\
variants (),(lvs)
 resist (allm1)/metal1           110
 resist (allm6)/metal6            18
 resist (allm7)/metal7            11
 contact via1           9000
 contact via2           9000
 contact via3           9000
 contact via4           9000
 contact via5           2200
variants (hrhc),(hrlc)
 resist (allm1)/metal1           135
 resist (allm6)/metal6            21
 resist (allm7)/metal7            15
 contact via1          20000
 contact via2          20000
 contact via3          20000
 contact via4          20000
 contact via5           4000
variants (lrhc),(lrlc)
 resist (allm1)/metal1            85
"""

PDN = """\
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600}
"""


def test_sheet_resistance_is_read_per_corner(tmp_path):
    path = tmp_path / "extract.tech"
    path.write_text(TECH)
    corners = rail.sheet_resistances(path)
    print(corners)
    assert corners["typical"]["metal1"] == pytest.approx(0.110)
    assert corners["high"]["metal1"] == pytest.approx(0.135)
    # Four cuts on each of Via1 to Via4, one TopVia1
    assert rail.stack_resistance(corners["typical"]) == pytest.approx(4 * 9 / 4 + 2.2)


def test_missing_or_garbled_kit_files_fail(tmp_path):
    with pytest.raises(RailError, match="cannot read"):
        rail.sheet_resistances(tmp_path / "absent.tech")
    path = tmp_path / "extract.tech"
    path.write_text(TECH.replace(" contact via5           4000\n", ""))
    with pytest.raises(RailError, match="high resistance"):
        rail.sheet_resistances(path)
    pdn = tmp_path / "pdn.tcl"
    pdn.write_text(PDN)
    assert rail.power_straps(pdn)["TopMetal1"] == {"width": 2.2, "pitch": 75.6}
    pdn.write_text(PDN.replace("TopMetal2", "Metal5"))
    with pytest.raises(RailError, match="TopMetal2"):
        rail.power_straps(pdn)


def test_open_row_drop_by_hand():
    # Three cells of 1 A on 1 ohm segments: 3 + 2 + 1 A through the three segments
    assert rail.rail_drop_open(1.0, 1.0, 1.0, 3) == pytest.approx(6.0)
    with pytest.raises(RailError):
        rail.rail_drop_open(1.0, 1.0, 1.0, -1)


def test_largest_row_stops_just_past_the_budget():
    # 40 uA cells 22.08 um apart on 0.25 ohm/um: each cell adds n segments of 220.8 uV
    step = 40e-6 * 22.08 * 0.25
    assert rail.largest_open_row(40e-6, 22.08, 0.25, 6 * step) == 3
    assert rail.largest_open_row(40e-6, 22.08, 0.25, 6 * step - 1e-9) == 2


def test_strapped_drop_is_an_eighth_of_the_open_one():
    density, ohms, pitch = 2e-6, 0.25, 75.6
    assert rail.rail_drop_strapped(density, ohms, pitch) == pytest.approx(density * ohms * pitch ** 2 / 8)


def test_grid_drop_grows_with_the_block_and_the_window():
    metal = {"metal6": 0.018, "metal7": 0.011}
    straps = {"TopMetal1": {"width": 2.2, "pitch": 75.6}, "TopMetal2": {"width": 2.2, "pitch": 75.6}}
    density = 0.24e-6
    small = rail.grid_drop(300, density, straps, metal, 75.6)
    large = rail.grid_drop(1000, density, straps, metal, 75.6)
    wide = rail.grid_drop(1000, density, straps, metal, 302.4)
    print(small, large, wide)
    assert 0 < small < large < wide
    # A block of one mesh cell has no inner node
    assert rail.grid_drop(75.6, density, straps, metal, 75.6) == 0.0


def test_drawn_floorplan_adds_up_to_46_sites():
    assert sum(width.DRAWN_BANDS.values()) == pytest.approx(46 * width.SITE)
    rows = width.estimate()
    print({name: row["sites"] for name, row in rows.items()})
    assert rows["drawn"]["sites"] == 46
    assert rows["drawn"]["sites"] < rows["wide"]["sites"] < rows["two"]["sites"] < rows["two_rt"]["sites"]


def test_site_count_rounds_up_just_past_a_site():
    bands = dict(width.DRAWN_BANDS)
    bands["top device column"] += 0.001
    assert width.estimate(bands)["drawn"]["sites"] == 47
    bands["top device column"] -= 0.001
    assert width.estimate(bands)["drawn"]["sites"] == 46


def test_hand_comparison_window_edges():
    from study.body import check

    assert check.ratio_within("probe", 1.5, 1.0, 0.6, 1.5)
    assert not check.ratio_within("probe", 1.5001, 1.0, 0.6, 1.5)
    assert not check.ratio_within("probe", 0.5999, 1.0, 0.6, 1.5)
    with pytest.raises(check.CheckError):
        check.ratio_within("probe", 1.0, 0.0, 0.6, 1.5)
    # The three rppd segments of a load by hand, near the 7.4 kohm the plan names
    assert 7.3e3 < check.load_by_hand() < 7.6e3
