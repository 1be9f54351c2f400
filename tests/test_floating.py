# Floating-metal check tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tessera import cells
from tessera.floating import FloatingError, floating_nets, load_layers

ROOT = Path(__file__).resolve().parents[1]
LAYERS = load_layers()


def write_cell(path, boxes=(), texts=(), tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        cell = layout.create_cell(f"cell{index}")
        for layer, box in boxes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
        for layer, string, x, y in texts:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(string, db.Trans(db.Point(x, y))))
    layout.write(str(path))
    return path


# A Metal2 column joined by Via1 to a Metal1 stub, which a Cont joins to diffusion
COLUMN = ("Metal2", (0, 0, 200, 2000))
STUB = ("Metal1", (0, 900, 1000, 1100))
VIA = ("Via1", (5, 905, 195, 1095))
CONTACT = ("Cont", (800, 920, 960, 1080))
DIFFUSION = ("Activ", (700, 0, 2000, 2000))


@pytest.mark.parametrize("name", cells.programmed_cells())
def test_programmed_cell_passes(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    cells.draw(name).write(path)
    assert floating_nets(path) == []
    print(f"{name}: no floating metal")


def test_joined_column_passes(tmp_path):
    path = write_cell(tmp_path / "joined.gds", [COLUMN, STUB, VIA, CONTACT, DIFFUSION])
    assert floating_nets(path) == []


def test_lone_column_fails(tmp_path):
    path = write_cell(tmp_path / "lone.gds", [COLUMN])
    assert floating_nets(path) == [("Metal2", (0.0, 0.0, 0.2, 2.0))]


def test_label_passes_and_off_shape_label_fails(tmp_path):
    on = write_cell(tmp_path / "on.gds", [COLUMN], [("Metal2_text", "A", 100, 1000)])
    off = write_cell(tmp_path / "off.gds", [COLUMN], [("Metal2_text", "A", 300, 1000)])
    wrong_layer = write_cell(tmp_path / "wrong.gds", [COLUMN], [("Metal1_text", "A", 100, 1000)])
    assert floating_nets(on) == []
    assert len(floating_nets(off)) == 1
    assert len(floating_nets(wrong_layer)) == 1


def test_via_just_off_the_column_fails(tmp_path):
    print("Via1 5 nm clear of the column: the column floats")
    near = ("Via1", (205, 905, 395, 1095))
    path = write_cell(tmp_path / "near.gds", [COLUMN, STUB, near, CONTACT, DIFFUSION])
    assert floating_nets(path) == [("Metal2", (0.0, 0.0, 0.2, 2.0))]


def test_stub_without_contact_fails(tmp_path):
    path = write_cell(tmp_path / "stub.gds", [COLUMN, STUB, VIA, DIFFUSION])
    found = floating_nets(path)
    assert [layer for layer, _ in found] == ["Metal1", "Metal2"]


def test_report_order_does_not_follow_drawing_order(tmp_path):
    left = ("Metal2", (0, 0, 200, 2000))
    right = ("Metal2", (1000, 0, 1200, 2000))
    first = floating_nets(write_cell(tmp_path / "first.gds", [left, right]))
    second = floating_nets(write_cell(tmp_path / "second.gds", [right, left]))
    assert first == second == [("Metal2", (0.0, 0.0, 0.2, 2.0)), ("Metal2", (1.0, 0.0, 1.2, 2.0))]


def test_missing_garbled_and_ambiguous_inputs_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02 this is no GDS stream")
    text = tmp_path / "text.gds"
    text.write_text("not a GDS file\n")
    two = write_cell(tmp_path / "two.gds", [COLUMN], tops=2)
    empty = write_cell(tmp_path / "empty.gds", [DIFFUSION])
    for path, message in ((tmp_path / "absent.gds", "cannot read"), (garbled, "cannot read the GDS"),
                          (text, "not a GDS"), (two, "2 top cells"), (empty, "no Metal1 or Metal2")):
        with pytest.raises(FloatingError, match=message):
            floating_nets(path)


def test_garbled_layer_table_fails(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text((ROOT / "tech" / "rules.toml").read_text().replace("Via1 = [19, 0]\n", ""))
    with pytest.raises(FloatingError, match="Via1"):
        load_layers(table)


def test_command_line_fails_on_a_missing_file(tmp_path):
    good = tmp_path / "tessera_buf_1.gds"
    cells.draw("tessera_buf_1").write(good)
    command = [sys.executable, "-m", "tessera.floating", str(good), str(tmp_path / "absent.gds")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "1 of 2 cells pass" in result.stdout


@pytest.mark.parametrize("patch, victim", [("buf_tie_dropped.patch", "tessera_buf_1"),
                                           ("mux2_tie_dropped.patch", "tessera_mux2_1")])
def test_planted_tie_drop_is_refused(tmp_path, patch, victim):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "tessera", copy / "tessera")
    shutil.copytree(ROOT / "tech", copy / "tech")
    # The bias cell is drawn from its schematic
    shutil.copytree(ROOT / "cdl", copy / "cdl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "tessera.layout", "--out", str(tmp_path / "gds")],
                   cwd=copy, env=env, check=True, capture_output=True)
    command = [sys.executable, "-m", "tessera.floating", *sorted(str(path) for path in (tmp_path / "gds").glob("*.gds"))]
    result = subprocess.run(command, cwd=copy, env=env, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1
    refused = [line.split(":")[1].strip() for line in result.stdout.splitlines() if "reaches no device" in line]
    assert refused == [victim]
