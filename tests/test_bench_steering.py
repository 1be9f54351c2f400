# Steering bench tests: figures, input checks and deck wiring
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "steering.sp"

spec = importlib.util.spec_from_file_location("steering", ROOT / "benches" / "steering.py")
steering = importlib.util.module_from_spec(spec)
spec.loader.exec_module(steering)

VDD = 1.2


def rows(swing=0.3, droop=0.01, tail=0.5, vdss=0.15):
    found = {}
    for cell in steering.CELLS:
        for values in steering.vectors(cell):
            high, low = VDD - droop, VDD - droop - swing
            true = steering.CELLS[cell][1](values)
            found[(cell, steering.label(values))] = [high if true else low, low if true else high, tail, vdss]
    return found


def write(table, replica=(0.38, VDD, VDD - 0.3), supply=VDD, skip=(), extra=()):
    lines = ["Note: header noise", f"supply {supply}", "replica " + " ".join(map(str, replica))]
    for (cell, text), numbers in table.items():
        if (cell, text) not in skip:
            lines.append(f"vector {cell} {text} " + " ".join(repr(value) for value in numbers))
    return "\n".join(lines + list(extra)) + "\n"


def figures(text, bench, tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(text)
    status = steering.main([bench, str(log)])
    out = capsys.readouterr().out
    found = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    print(f"{bench}: status {status}, figures {found}")
    return status, {name: float(value) for name, value in found.items()}


def test_every_vector_gives_figures(tmp_path, capsys):
    status, found = figures(write(rows()), "steering", tmp_path, capsys)
    assert status == 0
    assert found["worst_swing_v"] == pytest.approx(0.3)
    assert found["worst_droop_v"] == pytest.approx(0.01)
    status, found = figures(write(rows()), "headroom", tmp_path, capsys)
    assert status == 0
    assert found == {"tail_margin_v": pytest.approx(0.35)}


def test_vector_counts():
    counts = {cell: len(steering.vectors(cell)) for cell in steering.CELLS}
    print(counts)
    assert counts == {"tessera_buf_1": 2, "tessera_mux2_1": 8, "tessera_and2_1": 4, "tessera_xor2_1": 4,
                      "tessera_maj3_1": 8, "tessera_ao21_1": 8, "tessera_latch_1": 6}


def test_expected_sense():
    sense = {(cell, steering.label(values)): steering.CELLS[cell][1](values)
             for cell in steering.CELLS for values in steering.vectors(cell)}
    assert sense[("tessera_mux2_1", "A0=1,A1=0,S=1")] == 0
    assert sense[("tessera_mux2_1", "A0=1,A1=0,S=0")] == 1
    assert sense[("tessera_maj3_1", "A=0,B=1,C=1")] == 1
    assert sense[("tessera_ao21_1", "A1=1,A2=0,B1=0")] == 0
    assert sense[("tessera_latch_1", "D=1,GATE=0,Q=0")] == 0
    assert sense[("tessera_latch_1", "D=0,GATE=0,Q=1")] == 1


def test_wrong_sense_reads_negative(tmp_path, capsys):
    table = rows()
    key = ("tessera_maj3_1", "A=0,B=1,C=1")
    table[key][0], table[key][1] = table[key][1], table[key][0]
    status, found = figures(write(table), "steering", tmp_path, capsys)
    assert status == 0
    assert found["worst_swing_v"] == pytest.approx(-0.3)


@pytest.mark.parametrize("order", ["mux2 first", "maj3 first"])
def test_worst_is_picked_in_both_orders(tmp_path, capsys, order):
    table = rows()
    first, second = ("tessera_mux2_1", "A0=0,A1=1,S=1"), ("tessera_maj3_1", "A=0,B=1,C=1")
    if order == "maj3 first":
        first, second = second, first
    worse, better = (0.26, 0.03, 0.31, 0.19), (0.28, 0.02, 0.33, 0.17)
    for key, (swing, droop, tail, vdss) in ((first, worse), (second, better)):
        true = steering.CELLS[key[0]][1](steering.parse_label(key[1], ""))
        high, low = VDD - droop, VDD - droop - swing
        table[key] = [high if true else low, low if true else high, tail, vdss]
    status, found = figures(write(table), "steering", tmp_path, capsys)
    assert status == 0
    assert found["worst_swing_v"] == pytest.approx(0.26)
    assert found["worst_droop_v"] == pytest.approx(0.03)
    status, found = figures(write(table), "headroom", tmp_path, capsys)
    assert found["tail_margin_v"] == pytest.approx(0.12)


def test_figures_just_past_each_limit_are_not_rounded_in(tmp_path, capsys):
    table = rows()
    high = VDD - 0.05001
    table[("tessera_buf_1", "A=1")] = [high, high - 0.24999, 0.5, 0.15]
    table[("tessera_buf_1", "A=0")] = [0.9, 1.19, 0.24999, 0.15]
    status, found = figures(write(table), "steering", tmp_path, capsys)
    assert status == 0
    assert found["worst_swing_v"] < 0.25
    assert found["worst_droop_v"] > 0.05
    status, found = figures(write(table), "headroom", tmp_path, capsys)
    assert found["tail_margin_v"] < 0.1


@pytest.mark.parametrize("vbn, good", [(0.0499, False), (0.0501, True), (VDD - 0.0501, True), (VDD - 0.0499, False)])
def test_replica_must_regulate(tmp_path, capsys, vbn, good):
    status, found = figures(write(rows(), replica=(vbn, VDD, VDD - 0.3)), "steering", tmp_path, capsys)
    assert (status == 0) == good
    assert bool(found) == good


def garbled_logs():
    table = rows()
    complete = write(table)
    key = ("tessera_mux2_1", "A0=0,A1=1,S=1")
    line = f"vector {key[0]} {key[1]} " + " ".join(map(str, table[key]))
    return {
        "empty": "",
        "no supply": complete.replace(f"supply {VDD}\n", ""),
        "no replica": re.sub(r"replica .*\n", "", complete),
        "supply twice": complete + f"supply {VDD}\n",
        "missing vector": write(table, skip=[key]),
        "missing hold vector": write(table, skip=[("tessera_latch_1", "D=1,GATE=0,Q=0")]),
        "vector twice": complete + line + "\n",
        "short line": complete.replace(line, line.rsplit(" ", 1)[0]),
        "word for number": complete.replace(line, line.rsplit(" ", 1)[0] + " vdss"),
        "nan": complete.replace(line, line.rsplit(" ", 1)[0] + " nan"),
        "zero vdss": complete.replace(line, line.rsplit(" ", 1)[0] + " 0"),
        "unknown cell": complete + line.replace("tessera_mux2_1", "tessera_nokit_1") + "\n",
        "bad bit": complete.replace("A0=0,A1=1,S=1", "A0=0,A1=2,S=1"),
        "wrong input": complete.replace("A0=0,A1=1,S=1", "A0=0,B=1,S=1"),
        "hold without state": complete.replace("D=1,GATE=0,Q=0", "D=1,GATE=0"),
    }


@pytest.mark.parametrize("case", sorted(garbled_logs()))
def test_garbled_log_fails(tmp_path, capsys, case):
    status, found = figures(garbled_logs()[case], "steering", tmp_path, capsys)
    assert status == 1
    assert not found


def test_missing_log_fails(tmp_path, capsys, monkeypatch):
    assert steering.main(["steering", str(tmp_path / "absent.log")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert steering.main(["headroom"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert steering.main(["headroom"]) == 1
    assert "=" not in capsys.readouterr().out


def test_reads_signoff_folder(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(write(rows()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert steering.main(["headroom"]) == 0
    assert "tail_margin_v = 0.35" in capsys.readouterr().out


def ports(cell):
    text = (ROOT / "cdl" / f"{cell}.cdl").read_text()
    match = re.search(rf"^\.SUBCKT {cell} (.*)$", text, re.M | re.I)
    assert match, f"no subcircuit line in the schematic of {cell}"
    return match.group(1).split()


def test_deck_wires_each_vector_as_labelled():
    deck = DECK.read_text()
    instances = {}
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and fields[-1] in steering.CELLS and fields[0] != "xreplica":
            instances[fields[0][1:]] = fields
    printed = re.findall(r'echo "vector (\S+) (\S+) .*\$&@n\.x(\w+)_copy\.nsg13_lv_nmos\[vdss\]"', deck)
    print(f"{len(instances)} instances, {len(printed)} vector lines")
    expected = {(cell, steering.label(values)) for cell in steering.CELLS for values in steering.vectors(cell)}
    assert {(cell, text) for cell, text, _ in printed} == expected
    assert len(printed) == len(expected) == len(instances)

    for cell, text, tag in printed:
        fields = instances[tag]
        assert fields[-1] == cell
        nodes = dict(zip(ports(cell), fields[1:-1]))
        values = steering.parse_label(text, "")
        inputs = steering.CELLS[cell][0]
        for name in inputs:
            assert nodes[name] == ("high" if values[name] else "low"), f"{tag}: {name}"
            assert nodes[name + "_N"] == ("low" if values[name] else "high"), f"{tag}: {name}_N"
        outputs = [port for port in ports(cell) if port not in {*inputs, *(n + "_N" for n in inputs)}]
        assert [nodes[port] for port in outputs] == [f"{tag}_y", f"{tag}_yn", "vbn", "vdd", "0"]
        assert re.search(rf"^e{tag}_drain {tag}_drain 0 x{tag}\.t 0 1$", deck, re.M)
        assert re.search(rf"^e{tag}_source {tag}_source 0 x{tag}\.ts 0 1$", deck, re.M)
        assert re.search(rf"^x{tag}_copy {tag}_drain vbn {tag}_source 0 sg13_lv_nmos w=4u l=0.5u ", deck, re.M)

        # Read each vector at the last point of the sweep
        lines = deck.splitlines()
        index = next(i for i, line in enumerate(lines) if f"$&@n.x{tag}_copy." in line)
        assert [line.strip() for line in lines[index - 3:index]] == [
            f"let out_y = v({tag}_y)[last]", f"let out_yn = v({tag}_yn)[last]",
            f"let tail = v(x{tag}.t)[last] - v(x{tag}.ts)[last]"]
        assert f"$&out_y $&out_yn $&tail $&@n.x{tag}_copy." in lines[index]

        # Pull down the output that the stored state holds low
        if "Q" in values:
            low = f"{tag}_yn" if values["Q"] else f"{tag}_y"
            assert re.search(rf"^g{tag}_force {low} 0 force 0 ", deck, re.M), tag
    assert len(re.findall(r"^g\w+_force ", deck, re.M)) == 4
    assert re.search(r"^dc vforce 0\.4 0 -0\.\d+$", deck, re.M)


def test_bias_cell_feeds_the_tail_gates():
    deck = DECK.read_text()
    line = next(line for line in deck.splitlines() if line.startswith("xreplica "))
    nodes = dict(zip(ports("tessera_buf_1"), line.split()[1:-1]))
    assert (nodes["A"], nodes["A_N"], nodes["VBN"], nodes["VDD"], nodes["VSS"]) == ("vdd", "0", "vbias", "vdd", "0")

    # The bias cell has a supply of its own, and the error sits between its VBN and the tail gates
    bias = next(line for line in deck.splitlines() if line.startswith("xbias "))
    nodes = dict(zip(ports("tessera_bias_1"), bias.split()[1:-1]))
    assert (nodes["VBN"], nodes["VSS"]) == ("vbias", "0") and nodes["VDD"] not in ("vdd", "0")
    assert re.search(rf"^v\w+ {nodes['VDD']} 0 \{{vdd\}}$", deck, re.M)
    assert re.search(r"^verror vbn vbias \{vbn_error_mv/1000\}$", deck, re.M)


def test_committed_deck_is_the_generated_one(tmp_path):
    generated = tmp_path / "steering.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "make_steering.py"), "--out", str(generated)],
                   check=True, cwd=ROOT)
    assert generated.read_text() == DECK.read_text(), "run benches/make_steering.py and commit the deck"


def test_every_programmed_cell_is_on_the_bench():
    from tessera import cells
    assert sorted(steering.CELLS) == sorted(cells.programmed_cells())
