# Toggle bench tests: figure, input checks, deck wiring and the hand comparison
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "toggle.sp"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


toggle = load("toggle")
make_toggle = load("make_toggle")

VDD = 1.2
CROSSINGS = 2 * toggle.MEASURE_CYCLES


def swings(top=0.3, slope=0.05):
    # Let the least swing fall by slope for every GHz
    return {rate: top - slope * rate for rate in toggle.RATES}


def write(table, flips=None, start=-0.3, counts=None, replica=(0.43, VDD, VDD - 0.3), skip=(), extra=(), done=None):
    flips = flips or {}
    counts = counts or (toggle.SETTLE_CYCLES, toggle.MEASURE_CYCLES, toggle.POINTS)
    lines = ["Note: ngspice header", "toggle counts " + " ".join(map(str, counts)),
             f"toggle supply {VDD}", "toggle replica " + " ".join(map(str, replica))]
    for rate, least in table.items():
        lines.append(f"toggle rate {rate:g} {least!r} {flips.get(rate, CROSSINGS)} {start}")
    lines.append(f"toggle done {len(table) if done is None else done}")
    lines = [line for line in lines if not any(line.startswith(f"toggle {key}") for key in skip)]
    return "\n".join(lines + list(extra)) + "\n"


def figures(text, tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(text)
    status = toggle.main([str(log)])
    captured = capsys.readouterr()
    found = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.M))
    print(f"status {status}, max_ghz {found.get('max_ghz')}\n{captured.out[-400:]}{captured.err}")
    return status, {name: float(value) for name, value in found.items()}, captured


# Figure and the choice of the highest rate

def test_highest_passing_rate(tmp_path, capsys):
    # The swing is 0.3 - 0.05 f, so it meets 0.25 V up to 1 GHz
    status, found, _ = figures(write(swings()), tmp_path, capsys)
    assert status == 0
    assert found["max_ghz"] == pytest.approx(1.0)
    assert found["swing_2p5ghz_v"] == pytest.approx(0.175)


@pytest.mark.parametrize("least, figure", [(0.24999, 1.5), (0.25, 2.0), (0.25001, 2.0)])
def test_swing_limit(tmp_path, capsys, least, figure):
    table = {rate: 0.3 if rate <= 1.5 else 0.1 for rate in toggle.RATES}
    table[2.0] = least
    status, found, _ = figures(write(table), tmp_path, capsys)
    assert status == 0
    assert found["max_ghz"] == pytest.approx(figure)


@pytest.mark.parametrize("flips, figure", [(CROSSINGS - 1, 2.5), (CROSSINGS, 3.0), (CROSSINGS + 1, 2.5)])
def test_output_must_follow_every_transition(tmp_path, capsys, flips, figure):
    table = {rate: 0.3 if rate <= 3.0 else 0.1 for rate in toggle.RATES}
    status, found, _ = figures(write(table, flips={3.0: flips}), tmp_path, capsys)
    assert status == 0
    assert found["max_ghz"] == pytest.approx(figure)


@pytest.mark.parametrize("order", [1, -1])
def test_bisection_rates_in_either_order(tmp_path, capsys, order):
    # Rates from the bisection come after the sweep, and in no fixed order
    table = {rate: 0.3 if rate <= 2.0 else 0.1 for rate in toggle.RATES}
    added = [(2.25, 0.26), (2.125, 0.27), (2.375, 0.24), (2.3125, 0.251)][::order]
    table.update(added)
    status, found, captured = figures(write(table), tmp_path, capsys)
    assert status == 0
    assert found["max_ghz"] == pytest.approx(2.3125)
    rows = re.findall(r"^(\S+) GHz: least swing", captured.out, re.M)
    assert [float(rate) for rate in rows] == sorted(float(rate) for rate in rows)


def test_every_rate_passes(tmp_path, capsys):
    status, found, captured = figures(write(swings(top=0.4, slope=0.01)), tmp_path, capsys)
    assert status == 0
    assert found["max_ghz"] == pytest.approx(max(toggle.RATES))
    assert "top of the sweep" in captured.out


def test_lowest_rate_fails(tmp_path, capsys):
    status, found, captured = figures(write(swings(top=0.26, slope=0.05)), tmp_path, capsys)
    assert status == 0
    assert found["max_ghz"] == 0
    assert "fails at the lowest rate" in captured.out


def test_fail_below_a_pass_is_reported(tmp_path, capsys):
    table = {rate: 0.3 for rate in toggle.RATES}
    table[1.5] = 0.2
    status, found, captured = figures(write(table), tmp_path, capsys)
    assert status == 0
    assert found["max_ghz"] == pytest.approx(1.0)
    assert "fails at 1.5 GHz below a pass at 2 GHz" in captured.out
    assert "fails at 1.5 GHz below a pass at 6 GHz" in captured.err


# Input checks that must fail

def garbled_logs():
    complete = write(swings())
    line = f"toggle rate 1.5 {swings()[1.5]!r} {CROSSINGS} -0.3"
    assert line in complete
    fewer = {rate: value for rate, value in swings().items() if rate != 3.0}
    return {
        "empty": "",
        "no counts": write(swings(), skip=("counts",)),
        "no supply": write(swings(), skip=("supply",)),
        "no replica": write(swings(), skip=("replica",)),
        "no done": write(swings(), skip=("done",)),
        "no rate lines": write({}),
        "missing rate": write(fewer),
        "stopped early": write(swings(), done=len(toggle.RATES) + 1),
        "rate twice": complete + line + "\n",
        "supply twice": complete + f"toggle supply {VDD}\n",
        "short line": complete.replace(line, line.rsplit(" ", 1)[0]),
        "word for number": complete.replace(line, line.replace(f"{swings()[1.5]!r}", "least")),
        "nan": complete.replace(line, line.replace(f"{swings()[1.5]!r}", "nan")),
        "unknown line": complete + "toggle swing 0.3\n",
        "other counts": write(swings(), counts=(4, 8, 200)),
        "fractional crossings": write(swings(), flips={2.0: 15.5}),
        "output the wrong way round": write(swings(), start=0.3),
        "output near zero at the start": write(swings(), start=-0.149),
        "bias on the rail": write(swings(), replica=(0.0499, VDD, VDD - 0.3)),
        "bias on the supply": write(swings(), replica=(VDD - 0.0499, VDD, VDD - 0.3)),
        "zero rate": complete + "toggle rate 0 0.3 16 -0.3\n",
    }


@pytest.mark.parametrize("case", sorted(garbled_logs()))
def test_garbled_log_fails(tmp_path, capsys, case):
    status, found, _ = figures(garbled_logs()[case], tmp_path, capsys)
    assert status == 1
    assert not found


def test_missing_log_fails(tmp_path, capsys, monkeypatch):
    assert toggle.main([str(tmp_path / "absent.log")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert toggle.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert toggle.main([]) == 1
    assert "=" not in capsys.readouterr().out


def test_reads_signoff_folder(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(write(swings()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert toggle.main([]) == 0
    assert "max_ghz = 1" in capsys.readouterr().out


# Deck wiring

def test_committed_deck_is_the_generated_one(tmp_path):
    generated = tmp_path / "toggle.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "make_toggle.py"), "--out", str(generated)],
                   check=True, cwd=ROOT)
    assert generated.read_text() == DECK.read_text(), "run benches/make_toggle.py and commit the deck"


def ports(cell):
    text = (ROOT / "cdl" / f"{cell}.cdl").read_text()
    match = re.search(rf"^\.SUBCKT {cell} (.*)$", text, re.M | re.I)
    assert match, f"no subcircuit line in the schematic of {cell}"
    return match.group(1).split()


def instances():
    found = {}
    for line in DECK.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x"):
            found[fields[0]] = dict(zip(ports(fields[-1]), fields[1:-1]), cell=fields[-1])
    return found


def test_chain_and_fanout_of_one():
    placed = instances()
    chain = ["xdrive1", "xdrive2", "xdut", "xload"]
    net = ("source", "source_n")
    for name in chain:
        nodes = placed[name]
        print(name, nodes)
        assert nodes["cell"] == "tessera_buf_1"
        assert (nodes["A"], nodes["A_N"]) == net
        assert (nodes["VBN"], nodes["VDD"], nodes["VSS"]) == ("vbn", "vdd", "0")
        net = (nodes["Y"], nodes["Y_N"])
    assert (placed["xdut"]["Y"], placed["xdut"]["Y_N"]) == ("y", "y_n")

    # Exactly one input pair sits on the outputs under test
    loads = [name for name, nodes in placed.items() if {"y", "y_n"} & {nodes.get("A"), nodes.get("A_N")}]
    assert loads == ["xload"]


def test_bias_cell_feeds_every_buffer():
    deck = DECK.read_text()
    placed = instances()
    bias = placed["xbias"]
    assert bias["cell"] == "tessera_bias_1" and bias["VBN"] == "vbn" and bias["VSS"] == "0"
    assert bias["VDD"] not in ("vdd", "0")
    assert re.search(rf"^v\w+ {bias['VDD']} 0 \{{vdd\}}$", deck, re.M)
    assert all(nodes["VBN"] == "vbn" for name, nodes in placed.items() if nodes["cell"] == "tessera_buf_1")


def test_source_is_a_complementary_square_wave():
    lines = make_toggle.source_lines()
    timing = "0 {ramp} {ramp} {0.5e-9/toggle_ghz-ramp} {1e-9/toggle_ghz}"
    assert lines == [f"vsource source 0 pulse({{vdd-source_swing}} {{vdd}} {timing})",
                     f"vsource_n source_n 0 pulse({{vdd}} {{vdd-source_swing}} {timing})"]


# Hand comparison: a square wave through an RC against V tanh(T / (4 RC))

RESISTANCE = 1e3
CAPACITANCE = 0.15e-12
SWING = 0.33


def hand_swing(rate_ghz, offset=0.0):
    # Each side of the pair swings SWING, so the pair's peak is SWING tanh(T / (4 RC))
    period = 1e-9 / rate_ghz
    return SWING * math.tanh(period / (4 * RESISTANCE * CAPACITANCE)) - abs(offset)


def offset_source(offset, cycle):
    # Shift Y_N for the whole run, or for one measured cycle alone
    if cycle is None:
        return f"voffset y_n y_shift {-offset:g}"
    begin = f"{toggle.SETTLE_CYCLES + cycle}e-9/toggle_ghz"
    return f"voffset y_n y_shift pulse(0 {-offset:g} {{{begin}}} 1e-13 1e-13 {{1e-9/toggle_ghz}} 1)"


def hand_deck(offset=0.0, cycle=None):
    lines = ["* toggle hand comparison", f".param vdd={VDD}", f".param source_swing={SWING}",
             ".param ramp=1e-13", ".param toggle_ghz=1",
             "vdd vdd 0 {vdd}", "vbn vbn 0 0.43", "vreplica_y replica_y 0 {vdd}", "vreplica_yn replica_yn 0 0.9",
             *make_toggle.source_lines(),
             f"r1 source y {RESISTANCE:g}", f"c1 y 0 {CAPACITANCE:g}",
             f"r2 source_n y_shift {RESISTANCE:g}", f"c2 y_shift 0 {CAPACITANCE:g}",
             offset_source(offset, cycle),
             ".control", "set num_threads=1", *make_toggle.control_lines(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("offset, cycle", [(0.0, None), (0.02, None), (-0.02, None), (-0.02, 1), (-0.02, 6)])
def test_swing_against_hand_rc(ngspice, capsys, offset, cycle):
    # An offset on Y_N makes one sense of the pair smaller, the positive or the negative, in every
    # measured cycle or in an early or a late one alone. The single cycles take a negative offset,
    # because the negative peaks of the RC pair fall on the cycle boundaries, which two windows share.
    output = ngspice(hand_deck(offset, cycle))
    measured = toggle.measure(output)
    for row in measured["rates"]:
        hand = hand_swing(row["rate"], offset)
        print(f"{row['rate']:.6g} GHz: bench {row['least']:.5f} V, hand {hand:.5f} V")
        assert row["least"] == pytest.approx(hand, abs=2e-3)
        assert row["flips"] == CROSSINGS

    # The bisection must close on the rate where the hand swing meets the limit
    edge = 1 / (4 * RESISTANCE * CAPACITANCE * math.atanh((toggle.LEAST_SWING + abs(offset)) / SWING)) / 1e9
    best = measured["best"]["rate"]
    print(f"hand edge {edge:.4f} GHz, bench {best:.4f} GHz, first fail {measured['first_fail']['rate']:.4f} GHz")
    assert edge * (1 - toggle.RESOLUTION) <= best <= edge
    assert measured["first_fail"]["rate"] > edge
    assert not measured["later_passes"]
