# Edge symmetry bench tests: figure, worst choice, input checks, deck wiring and the hand comparison
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "edges.sp"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


edges = load("edges")
make_edges = load("make_edges")

VDD = 1.2
SWING = 0.33
INPUT_SWING = 0.25
EDGES = (1e-9, 7e-9, 13e-9)
STEP = 2e-12
WIDTH = 200e-12
DELAY = 150e-12
GAP = 0.5e-12


def clipped(time, cross, width, sense):
    # Straight edge through zero at cross, from -0.5 to 0.5 over width
    share = max(-0.5, min(0.5, (time - cross) / width))
    return sense * share


def input_length(transition):
    return transition * 1e-12 / 0.8


def waves(points=None, drop=(), swap=(), glitch=(), drift=None, levels=None, lengths=None, stop=EDGES[2]):
    """Ideal waveforms of every cell: points maps (transition, loads, edge) to delay, gap and ratio.

    Y crosses its mid-swing gap after the differential zero crossing and Y_N
    crosses ratio times gap before it, with an edge ratio times as long, so
    that the pair still crosses zero at the input crossing plus the delay.
    """
    points = points or {}
    drift = drift or {}
    levels = levels or {}
    lengths = lengths or {}
    times = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    names, columns = ["time"], []
    for transition in edges.TRANSITIONS_PS:
        length = lengths.get(transition, input_length(transition))
        true = []
        for time in times:
            share = [clipped(time, edge + length / 2, length, 1) for edge in EDGES[:2]]
            true.append(VDD - INPUT_SWING + INPUT_SWING * (share[0] - share[1]))
        node = edges.input_node(transition)
        names += [f"v({node})", f"v({node}_n)"]
        columns += [true, [2 * VDD - INPUT_SWING - value for value in true]]
    for transition in edges.TRANSITIONS_PS:
        for loads in edges.LOADS:
            name = edges.cell_node(transition, loads)
            crossings = []
            for edge, tag in zip(EDGES[:2], ("rise", "fall")):
                delay, gap, ratio = points.get((transition, loads, tag), (DELAY, GAP, 1.0))
                zero = edge + input_length(transition) / 2 + delay
                crossings.append((zero + gap, zero - ratio * gap, ratio))
            wave_y, wave_yn = [], []
            for time in times:
                # Share of the swing above the low level, 0 before the rising edge
                y = sum(clipped(time, cross[0], WIDTH, sign) for cross, sign in zip(crossings, (1, -1)))
                yn = 1 + sum(clipped(time, cross[1], WIDTH * cross[2], sign)
                             for cross, sign in zip(crossings, (-1, 1)))
                if name in swap or (name in glitch and abs(time - 4e-9) < 10e-12):
                    y, yn = yn, y
                high = VDD
                if name in drift:
                    high += drift[name] * max(0.0, min(1.0, (time - 6.4e-9) / 0.6e-9))
                wave_y.append(high - SWING * levels.get(f"{name}_y", 1.0) * (1 - y))
                wave_yn.append(VDD - SWING * levels.get(f"{name}_y_n", 1.0) * (1 - yn))
            for node, wave in ((f"{name}_y", wave_y), (f"{name}_y_n", wave_yn)):
                if node not in drop:
                    names.append(f"v({node})")
                    columns.append(wave)
    rows = [" ".join(names)]
    for index, time in enumerate(times):
        rows.append(" ".join([f"{time:.9e}"] + [f"{column[index]:.9e}" for column in columns]))
    return "\n".join(rows) + "\n"


def log(supply=VDD, vbn=0.45, edges_line=EDGES, skip=(), extra=()):
    lines = ["Note: ngspice header", f"bench supply {supply}", f"bench replica {vbn} {VDD} {VDD - SWING}",
             "bench edges " + " ".join(f"{edge:g}" for edge in edges_line)]
    lines = [line for line in lines if not any(line.startswith(f"bench {key} ") for key in skip)]
    return "\n".join(lines + list(extra)) + "\n"


def figures(tmp_path, capsys, log_text=None, waves_text=None):
    (tmp_path / "run.log").write_text(log() if log_text is None else log_text)
    (tmp_path / edges.WAVES).write_text(waves() if waves_text is None else waves_text)
    status = edges.main([str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out[-600:], captured.err)
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    return status, found, captured


# Figure and its parts

def test_default_waves(tmp_path, capsys):
    status, found, _ = figures(tmp_path, capsys)
    assert status == 0
    assert found[edges.FIGURE] == pytest.approx(100 * GAP / DELAY, rel=1e-3)
    assert found["gap_delay_ps"] == pytest.approx(150, abs=0.01)
    assert abs(found["gap_y_ps"]) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("percent", [4.99, 5.01])
def test_either_side_of_the_limit(tmp_path, capsys, percent):
    delay = 180e-12
    point = {(80, 4, "fall"): (delay, percent / 100 * delay, 1.0)}
    status, found, _ = figures(tmp_path, capsys, waves_text=waves(point))
    assert status == 0
    assert found[edges.FIGURE] == pytest.approx(percent, abs=0.002)
    assert (found[edges.FIGURE] > 5) == (percent > 5)


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_worse_edge_in_either_order(tmp_path, capsys, worse):
    better = "fall" if worse == "rise" else "rise"
    point = {(20, 4, worse): (200e-12, 8e-12, 1.0), (20, 4, better): (200e-12, 6e-12, 1.0)}
    status, found, captured = figures(tmp_path, capsys, waves_text=waves(point))
    assert status == 0
    assert found[edges.FIGURE] == pytest.approx(4.0, abs=0.002)
    assert f"worst 20 ps fanout 4 {worse}" in captured.out


@pytest.mark.parametrize("ratio, worse", [(2.0, "Y_N"), (0.5, "Y")])
def test_worse_output_in_either_order(tmp_path, capsys, ratio, worse):
    # Y_N lands ratio times as far from the zero crossing as Y
    point = {(250, 4, "rise"): (160e-12, 4e-12, ratio)}
    status, found, _ = figures(tmp_path, capsys, waves_text=waves(point))
    assert status == 0
    assert found["gap_y_ps"] == pytest.approx(4.0, abs=0.01)
    assert found["gap_yn_ps"] == pytest.approx(-4.0 * ratio, abs=0.01)
    assert found[edges.FIGURE] == pytest.approx(100 * 4 * max(1, ratio) / 160, abs=0.002)


@pytest.mark.parametrize("order", [((20, 1), (250, 4)), ((250, 4), (20, 1))])
def test_worse_point_in_either_place(tmp_path, capsys, order):
    worse, better = order
    point = {(*worse, "rise"): (120e-12, 3.6e-12, 1.0), (*better, "fall"): (300e-12, 6e-12, 1.0)}
    status, found, captured = figures(tmp_path, capsys, waves_text=waves(point))
    assert status == 0
    assert found[edges.FIGURE] == pytest.approx(3.0, abs=0.002)
    assert f"worst {worse[0]} ps fanout {worse[1]} rise" in captured.out


def test_gap_is_taken_against_the_delay(tmp_path, capsys):
    # The larger gap in picoseconds is the smaller share of its delay
    point = {(80, 1, "rise"): (100e-12, 3e-12, 1.0), (80, 4, "rise"): (400e-12, 8e-12, 1.0)}
    status, found, _ = figures(tmp_path, capsys, waves_text=waves(point))
    assert status == 0
    assert found[edges.FIGURE] == pytest.approx(3.0, abs=0.002)
    assert found["gap_delay_ps"] == pytest.approx(100, abs=0.01)


# Checks that must fail

def failed(status, found, captured, words):
    assert status == 1
    assert edges.FIGURE not in found
    assert words in captured.err


def test_swapped_output_sense_fails(tmp_path, capsys):
    failed(*figures(tmp_path, capsys, waves_text=waves(swap=("buf_80ps_fo4",))), "80 ps fanout 4 rise")


def test_glitch_fails(tmp_path, capsys):
    failed(*figures(tmp_path, capsys, waves_text=waves(glitch=("buf_250ps_fo1",))), "crosses")


def test_output_before_input_fails(tmp_path, capsys):
    point = {(250, 4, "fall"): (-20e-12, GAP, 1.0)}
    failed(*figures(tmp_path, capsys, waves_text=waves(point)), "before the input")


@pytest.mark.parametrize("node", ["buf_20ps_fo4_y", "buf_250ps_fo1_y_n"])
@pytest.mark.parametrize("scale, passes", [(0.44, False), (0.47, True)])
def test_output_must_move(tmp_path, capsys, node, scale, passes):
    # One output moves scale times 0.33 V, against a least step of 0.15 V
    status, found, _ = figures(tmp_path, capsys, waves_text=waves(levels={node: scale}))
    assert (status == 0) == passes
    assert (edges.FIGURE in found) == passes


@pytest.mark.parametrize("drift, passes", [(0.00049, True), (0.00051, False)])
def test_drift_limit(tmp_path, capsys, drift, passes):
    status, found, captured = figures(tmp_path, capsys, waves_text=waves(drift={"buf_80ps_fo4": drift}))
    assert (status == 0) == passes
    if not passes:
        assert "still moves" in captured.err


def test_wrong_input_transition_fails(tmp_path, capsys):
    text = waves(lengths={80: input_length(80) * 1.03})
    failed(*figures(tmp_path, capsys, waves_text=text), "not 80 ps")


@pytest.mark.parametrize("node", ["buf_20ps_fo1_y_n", "buf_250ps_fo4_y", "in_80ps_n"])
def test_missing_column_fails(tmp_path, capsys, node):
    if node.startswith("in_"):
        text = waves().replace(f" v({node})", " v(other)", 1)
    else:
        text = waves(drop=(node,))
    failed(*figures(tmp_path, capsys, waves_text=text), node)


@pytest.mark.parametrize("word", ["x", "nan"])
def test_garbled_number_fails(tmp_path, capsys, word):
    rows = waves().splitlines()
    fields = rows[700].split()
    fields[9] = word
    rows[700] = " ".join(fields)
    failed(*figures(tmp_path, capsys, waves_text="\n".join(rows)), "number")


def test_short_row_fails(tmp_path, capsys):
    rows = waves().splitlines()
    rows[300] = rows[300].rsplit(" ", 1)[0]
    failed(*figures(tmp_path, capsys, waves_text="\n".join(rows)), "fields")


def test_short_transient_fails(tmp_path, capsys):
    failed(*figures(tmp_path, capsys, waves_text=waves(stop=10e-9)), "stopped")


@pytest.mark.parametrize("key", ["supply", "replica", "edges"])
def test_missing_bench_line_fails(tmp_path, capsys, key):
    failed(*figures(tmp_path, capsys, log_text=log(skip=(key,))), key)


@pytest.mark.parametrize("extra", ["bench supply 1.2", "bench edges 1e-9 7e-9", "bench fanout 4"])
def test_repeated_short_or_unknown_bench_line_fails(tmp_path, capsys, extra):
    failed(*figures(tmp_path, capsys, log_text=log(extra=(extra,))), "line")


@pytest.mark.parametrize("vbn, passes", [(0.0499, False), (0.0501, True), (VDD - 0.0501, True), (VDD - 0.0499, False)])
def test_bias_must_regulate(tmp_path, capsys, vbn, passes):
    status, found, _ = figures(tmp_path, capsys, log_text=log(vbn=vbn))
    assert (status == 0) == passes
    assert (edges.FIGURE in found) == passes


def test_missing_files_fail(tmp_path, capsys, monkeypatch):
    assert edges.main([str(tmp_path / "nowhere")]) == 1
    (tmp_path / "run.log").write_text(log())
    assert edges.main([str(tmp_path)]) == 1
    (tmp_path / edges.WAVES).write_text("")
    assert edges.main([str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert edges.main([]) == 1
    assert "=" not in capsys.readouterr().out


def test_reads_signoff_folder(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(log())
    (tmp_path / edges.WAVES).write_text(waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert edges.main([]) == 0
    assert f"{edges.FIGURE} = " in capsys.readouterr().out


# Deck wiring

def test_committed_deck_is_the_generated_one(tmp_path):
    generated = tmp_path / "edges.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "make_edges.py"), "--out", str(generated)],
                   check=True, cwd=ROOT)
    assert generated.read_text() == DECK.read_text(), "run benches/make_edges.py and commit the deck"


def instances(text):
    return {fields[0]: fields[1:] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith("x")}


def test_each_cell_has_its_input_and_loads():
    placed = instances(DECK.read_text())
    for transition in edges.TRANSITIONS_PS:
        node = edges.input_node(transition)
        for loads in edges.LOADS:
            name = edges.cell_node(transition, loads)
            assert placed[f"x{name}"] == [node, f"{node}_n", f"{name}_y", f"{name}_y_n",
                                          "vbn", "vdd", "0", "tessera_buf_1"]
            found = sorted(key for key, nodes in placed.items() if nodes[:2] == [f"{name}_y", f"{name}_y_n"])
            print(name, found)
            assert found == [f"x{name}_load{index}" for index in range(1, loads + 1)]
            for key in found:
                assert placed[key][4:] == ["vbn", "vdd", "0", "tessera_buf_1"]
    assert len(placed) == 2 + len(edges.TRANSITIONS_PS) * sum(1 + loads for loads in edges.LOADS)


def test_inputs_are_complementary_ramps():
    text = DECK.read_text()
    for transition in edges.TRANSITIONS_PS:
        node = edges.input_node(transition)
        length = transition / 0.8 / 1000
        for suffix, first, second in (("", "{vdd-input_swing}", "{vdd}"), ("_n", "{vdd}", "{vdd-input_swing}")):
            line = re.search(rf"^v{node}{suffix} {node}{suffix} 0 pwl\((.*)\)$", text, re.M)
            assert line, f"no source on {node}{suffix}"
            pairs = re.findall(r"(\S+)n (\S+)", line.group(1))
            assert [value for _, value in pairs] == [first, first, second, second, first]
            times = [float(time) for time, _ in pairs]
            assert times == pytest.approx([0, 1, 1 + length, 7, 7 + length])
    assert re.search(r"^\.param input_swing=0\.25$", text, re.M)


def test_bias_cell_feeds_every_tail():
    text = DECK.read_text()
    placed = instances(text)
    assert placed["xbias"] == ["vbn", "vddb", "0", "tessera_bias_1"]
    assert re.search(r"^vddb vddb 0 \{vdd\}$", text, re.M)
    assert placed["xreplica"] == ["vdd", "0", "replica_y", "replica_yn", "vbn", "vdd", "0", "tessera_buf_1"]


# Hand comparison: ideal ramps through the deck's own control block

def hand_sources():
    # Every output but one pair crosses its mid-swing exactly at the zero crossing
    lines = ["vvbn vbn 0 0.45", "vreplica_y replica_y 0 1.2", "vreplica_yn replica_yn 0 0.87"]
    for transition in edges.TRANSITIONS_PS:
        for loads in edges.LOADS:
            name = edges.cell_node(transition, loads)
            start = 1 + input_length(transition) * 1e9 / 2 + 0.05
            y = [(0, 0.87), (start, 0.87), (start + 0.2, 1.2), (start + 6, 1.2), (start + 6.2, 0.87)]
            y_n = [(time, 2.07 - value) for time, value in y]
            if (transition, loads) == (80, 4):
                # Y between 0.86 V and 1.19 V, Y_N between 0.87 V and 1.20 V, and Y_N late on the falling edge
                y = [(0, 0.86), (1.1, 0.86), (1.3, 1.19), (7.1, 1.19), (7.3, 0.86)]
                y_n = [(0, 1.2), (1.1, 1.2), (1.3, 0.87), (7.12, 0.87), (7.32, 1.2)]
            for node, points in ((f"{name}_y", y), (f"{name}_y_n", y_n)):
                text = " ".join(f"{time:.6g}n {value:g}" for time, value in points)
                lines.append(f"v{node} {node} 0 pwl({text})")
    return lines


def test_gap_and_delay_against_hand(ngspice, tmp_path):
    lines = [line for line in make_edges.deck().splitlines() if not line.startswith("x")]
    assert lines[0].startswith("* ")
    text = "\n".join(lines[:1] + [".param vdd=1.2"] + lines[1:-1] + hand_sources() + [".end"]) + "\n"
    output = ngspice(text)
    measured = edges.measure(output, (tmp_path / edges.WAVES).read_text())
    results = {result["where"]: result for result in measured["results"]}

    # Rising edge: input crosses at 1.05 ns. Y = 0.86 + 0.33 s and Y_N = 1.20 - 0.33 s
    # over s = (t - 1.1 ns) / 200 ps meet at s = 0.34 / 0.66, t0 = 1203.03 ps, and
    # both outputs cross their own mid-swing at 1200 ps.
    rise = results["80 ps fanout 4 rise"]
    print(f"rise: delay {rise['delay'] * 1e12:.3f} ps, Y {rise['gap_y'] * 1e12:.3f} ps, "
          f"Y_N {rise['gap_yn'] * 1e12:.3f} ps")
    assert rise["delay"] * 1e12 == pytest.approx(153.030, abs=0.02)
    assert rise["gap_y"] * 1e12 == pytest.approx(-3.030, abs=0.02)
    assert rise["gap_yn"] * 1e12 == pytest.approx(-3.030, abs=0.02)

    # Falling edge: input crosses at 7.05 ns. Y = 1.19 - 1.65 mV/ps (t - 7100 ps) and
    # Y_N = 0.87 + 1.65 mV/ps (t - 7120 ps) meet at t0 = (0.32 / 1.65e-3 + 14220) / 2
    # = 7206.970 ps. Y crosses 1.025 V at 7200 ps and Y_N crosses 1.035 V at 7220 ps.
    fall = results["80 ps fanout 4 fall"]
    print(f"fall: delay {fall['delay'] * 1e12:.3f} ps, Y {fall['gap_y'] * 1e12:.3f} ps, "
          f"Y_N {fall['gap_yn'] * 1e12:.3f} ps")
    assert fall["delay"] * 1e12 == pytest.approx(156.970, abs=0.02)
    assert fall["gap_y"] * 1e12 == pytest.approx(-6.970, abs=0.02)
    assert fall["gap_yn"] * 1e12 == pytest.approx(13.030, abs=0.02)
    assert fall["percent"] == pytest.approx(100 * 13.030 / 156.970, abs=0.02)

    # Every other point is symmetric, so the falling edge is the worst
    assert edges.worst(measured["results"]) is fall
    for where, result in results.items():
        if not where.startswith("80 ps fanout 4"):
            assert result["percent"] < 0.01, where
