# Programmed cells differ in Via1 only

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tessera import cells
from tessera.layout.body import build
from tessera.xor import CompareError, compare_all, differences

ROOT = Path(__file__).resolve().parents[1]


def write_cell(path, boxes, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        cell = layout.create_cell(f"cell{index}")
        for (layer, datatype), box in boxes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def test_every_programmed_pair_differs_in_via1_only(tmp_path):
    paths = []
    for name in cells.programmed_cells():
        path = tmp_path / f"{name}.gds"
        cells.draw(name).write(path)
        paths.append(path)
        print(f"drew {name}")
    assert len(paths) >= 2
    assert compare_all(paths) == []


def test_programs_do_differ_in_via1(tmp_path):
    paths = []
    for name in ("tessera_buf_1", "tessera_mux2_1"):
        paths.append(tmp_path / f"{name}.gds")
        cells.draw(name).write(paths[-1])
    assert differences(*paths, skipped=set()) != []


def test_planted_extra_metal_is_found(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "tessera", copy / "tessera")
    shutil.copytree(ROOT / "tech", copy / "tech")
    # The bias cell is drawn from its schematic
    shutil.copytree(ROOT / "cdl", copy / "cdl")
    patch = ROOT / "tests" / "faults" / "xor_extra_metal.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "tessera.layout", "--out", str(tmp_path / "gds")],
                   cwd=copy, env=env, check=True)
    report = compare_all(sorted((tmp_path / "gds").glob("*.gds")))
    print("\n".join(report))
    assert any("layer 8/0" in line for line in report)


def test_difference_outside_via1_both_orders(tmp_path):
    base = [((8, 0), (0, 0, 1000, 1000)), ((19, 0), (100, 100, 290, 290))]
    a = write_cell(tmp_path / "a.gds", base)
    b = write_cell(tmp_path / "b.gds", base + [((10, 0), (0, 0, 200, 2000))])
    for first, second in ((a, b), (b, a)):
        found = differences(first, second)
        assert [layer for layer, _, _ in found] == [(10, 0)]
        assert found[0][1] == pytest.approx(0.4)


def test_via1_only_difference_passes(tmp_path):
    a = write_cell(tmp_path / "a.gds", [((8, 0), (0, 0, 1000, 1000)), ((19, 0), (100, 100, 290, 290))])
    b = write_cell(tmp_path / "b.gds", [((8, 0), (0, 0, 1000, 1000)), ((19, 0), (500, 500, 690, 690))])
    assert differences(a, b) == []


def test_one_nm_shift_is_found(tmp_path):
    a = write_cell(tmp_path / "a.gds", [((5, 0), (0, 0, 130, 1000))])
    b = write_cell(tmp_path / "b.gds", [((5, 0), (1, 0, 131, 1000))])
    assert [layer for layer, _, _ in differences(a, b)] == [(5, 0)]


def test_missing_garbled_and_ambiguous_inputs_fail(tmp_path):
    good = write_cell(tmp_path / "good.gds", [((8, 0), (0, 0, 1000, 1000))])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no GDS stream\x00\x01")
    two = write_cell(tmp_path / "two.gds", [((8, 0), (0, 0, 1000, 1000))], tops=2)
    with pytest.raises(CompareError):
        differences(good, tmp_path / "absent.gds")
    with pytest.raises(CompareError):
        differences(good, garbled)
    with pytest.raises(CompareError):
        differences(good, two)
    with pytest.raises(CompareError):
        compare_all([good])


def test_cell_without_polygons_fails(tmp_path):
    good = write_cell(tmp_path / "good.gds", [((8, 0), (0, 0, 1000, 1000))])
    empty = write_cell(tmp_path / "empty.gds", [])
    for first, second in ((good, empty), (empty, good)):
        with pytest.raises(CompareError, match="no polygons"):
            differences(first, second)
