# Speed bench tests: figures, input checks, deck wiring and the hand comparison
import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "speed.sp"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


speed = load("speed")
make_speed = load("make_speed")
capacitance = load("capacitance")

VDD = 1.2
SWING = 0.33
EDGES = (1e-9, 4e-9, 7e-9)
STEP = 5e-12
TAU = 0.1e-9


def ramp(time, cross, sense, low, high):
    # Draw a straight edge through the midpoint at cross, 200 ps from low to high
    middle, half = (low + high) / 2, (high - low) / 2
    share = max(-1.0, min(1.0, (time - cross) / TAU))
    return middle + sense * share * half


def default_delays():
    delays = {}
    for family in speed.FAMILIES:
        for pin, side in speed.ARCS:
            for edge in ("rise", "fall"):
                delays[(family, speed.tag(pin, side), edge)] = 200e-12 if family == "t" else 100e-12
    return delays


def waves(delays=None, drop=(), swap=(), levels=None, glitch=(), drift=None, stop=EDGES[2]):
    delays = {**default_delays(), **(delays or {})}
    levels = levels or {}
    drift = drift or {}
    tail_start = EDGES[1] - speed.TAIL * (EDGES[1] - EDGES[0])
    names, columns = ["time"], []
    times = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    for family in speed.FAMILIES:
        differential = speed.FAMILIES[family]["differential"]
        for pin, side in speed.ARCS:
            name = f"{family}_{speed.tag(pin, side)}"
            start = speed.mux(dict(side, **{pin: 0}))
            wave_in, wave_out = [], []
            for time in times:
                # Input rises 150 ps after each window opens, the output follows by its delay
                rise_in, fall_in = EDGES[0] + 150e-12, EDGES[1] + 150e-12
                value_in = ramp(time, rise_in, 1, -1, 1) if time < EDGES[1] else ramp(time, fall_in, -1, -1, 1)
                changes = speed.mux(dict(side, **{pin: 1})) != start
                sense = 1 if speed.mux(dict(side, **{pin: 1})) else -1
                if name in swap:
                    sense = -sense
                if time < EDGES[1]:
                    cross = rise_in + delays[(family, speed.tag(pin, side), "rise")]
                    value_out = ramp(time, cross, sense, -1, 1) if changes else (1 if start else -1)
                else:
                    cross = fall_in + delays[(family, speed.tag(pin, side), "fall")]
                    value_out = ramp(time, cross, -sense, -1, 1) if changes else (1 if start else -1)
                if name in glitch and abs(time - 2.5e-9) < 20e-12:
                    value_out = -value_out
                value_out *= levels.get(name, 1.0)
                if name in drift and tail_start <= time < EDGES[1]:
                    # Let the output creep over the last tenth of the rising window
                    scale = SWING if differential else VDD / 2
                    value_out += drift[name] / scale * (time - tail_start) / (EDGES[1] - tail_start)
                wave_in.append(value_in)
                wave_out.append(value_out)
            if differential:
                pairs = ((f"{name}_in", wave_in), (f"{name}_y", wave_out))
                for node, wave in pairs:
                    for suffix, sign in (("", 1), ("_n", -1)):
                        if node + suffix in drop:
                            continue
                        names.append(f"v({node}{suffix})")
                        columns.append([VDD - SWING / 2 + sign * value * SWING / 2 for value in wave])
            else:
                for node, wave in ((f"{name}_in", wave_in), (f"{name}_y", wave_out)):
                    if node in drop:
                        continue
                    names.append(f"v({node})")
                    columns.append([VDD / 2 + value * VDD / 2 for value in wave])
    rows = [" ".join(names)]
    for index, time in enumerate(times):
        rows.append(" ".join([f"{time:.6e}"] + [f"{column[index]:.6e}" for column in columns]))
    return "\n".join(rows) + "\n"


def log(supply=VDD, vbn=0.45, fanout=(1, 1), edges=EDGES, skip=(), extra=()):
    lines = ["Note: ngspice header", "fanout                          1",
             f"bench supply {supply}", f"bench replica {vbn} {VDD} {VDD - SWING}",
             f"bench fanout {fanout[0]} {fanout[1]}", "bench edges " + " ".join(f"{edge:g}" for edge in edges)]
    lines = [line for line in lines if not any(line.startswith(f"bench {key} ") for key in skip)]
    return "\n".join(lines + list(extra)) + "\n"


def figure(tmp_path, capsys, log_text=None, waves_text=None):
    (tmp_path / "run.log").write_text(log() if log_text is None else log_text)
    (tmp_path / "speed.dat").write_text(waves() if waves_text is None else waves_text)
    status = speed.main([str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out[-300:], captured.err)
    found = re.findall(rf"^{speed.FIGURE} = (\S+)$", captured.out, re.M)
    return status, float(found[0]) if found else None, captured.err


# Figures and the choice of the worst arc

def test_ratio_of_worst_delays(tmp_path, capsys):
    status, value, _ = figure(tmp_path, capsys)
    assert status == 0
    assert value == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("slow_tessera, slow_kit", [(("a0_00", "rise"), ("s_10", "fall")),
                                                     (("s_10", "fall"), ("a0_00", "rise"))])
def test_worst_arc_in_either_place(tmp_path, capsys, slow_tessera, slow_kit):
    delays = {("t",) + slow_tessera: 330e-12, ("k",) + slow_kit: 150e-12}
    status, value, _ = figure(tmp_path, capsys, waves_text=waves(delays))
    assert status == 0
    assert value == pytest.approx(330 / 150, rel=1e-3)


def test_unequal_edges_in_both_orders(tmp_path, capsys):
    for rise, fall in ((250e-12, 210e-12), (210e-12, 250e-12)):
        delays = {("t", "a1_11", "rise"): rise, ("t", "a1_11", "fall"): fall}
        status, value, _ = figure(tmp_path, capsys, waves_text=waves(delays))
        assert status == 0
        assert value == pytest.approx(2.5, rel=1e-3)


# Checks that must fail

def test_swapped_output_sense_fails(tmp_path, capsys):
    status, value, error = figure(tmp_path, capsys, waves_text=waves(swap=("t_s_01",)))
    assert status == 1 and value is None
    assert "tessera_mux2_1 S with A0=0 A1=1 rise" in error


def test_kit_swapped_output_sense_fails(tmp_path, capsys):
    status, _, error = figure(tmp_path, capsys, waves_text=waves(swap=("k_a0_10",)))
    assert status == 1 and "sg13g2_mux2_1 A0 with A1=1 S=0" in error


def test_glitch_fails(tmp_path, capsys):
    status, _, error = figure(tmp_path, capsys, waves_text=waves(glitch=("t_a1_01",)))
    assert status == 1 and "crosses" in error


def test_output_before_input_fails(tmp_path, capsys):
    status, _, error = figure(tmp_path, capsys, waves_text=waves({("k", "s_01", "fall"): -50e-12}))
    assert status == 1 and "before the input" in error


@pytest.mark.parametrize("settled, passes", [(0.149, False), (0.151, True)])
def test_tessera_settling_limit(tmp_path, capsys, settled, passes):
    # Scale the pair so that it settles this far apart
    status, _, error = figure(tmp_path, capsys, waves_text=waves(levels={"t_a0_10": settled / SWING}))
    assert (status == 0) == passes, error


@pytest.mark.parametrize("level, passes", [(0.79, False), (0.81, True)])
def test_kit_settling_limit(tmp_path, capsys, level, passes):
    # A kit output at level times half the supply off its midpoint sits within 10 % of its rail at 0.8
    status, _, error = figure(tmp_path, capsys, waves_text=waves(levels={"k_s_10": level}))
    assert (status == 0) == passes, error


@pytest.mark.parametrize("name, drift, passes", [("t_a1_11", 0.0019, True), ("t_a1_11", 0.0021, False),
                                                  ("k_a0_00", 0.0119, True), ("k_a0_00", 0.0121, False)])
def test_drift_limit(tmp_path, capsys, name, drift, passes):
    # The tessera pair may move 2 mV and a kit net 1 % of the supply over the last tenth of a window
    status, _, error = figure(tmp_path, capsys, waves_text=waves(drift={name: drift}))
    assert (status == 0) == passes, error
    if not passes:
        assert "still moves" in error


@pytest.mark.parametrize("column", ["t_a0_00_y_n", "k_s_10_in", "t_s_01_in"])
def test_missing_column_fails(tmp_path, capsys, column):
    status, _, error = figure(tmp_path, capsys, waves_text=waves(drop=(column,)))
    assert status == 1 and column in error


def test_garbled_number_fails(tmp_path, capsys):
    text = waves().splitlines()
    text[50] = text[50].replace("e", "x", 3)
    status, _, error = figure(tmp_path, capsys, waves_text="\n".join(text))
    assert status == 1 and "not a number" in error


def test_short_transient_fails(tmp_path, capsys):
    status, _, error = figure(tmp_path, capsys, waves_text=waves(stop=6e-9))
    assert status == 1


@pytest.mark.parametrize("key", ["supply", "replica", "fanout", "edges"])
def test_missing_bench_line_fails(tmp_path, capsys, key):
    status, _, error = figure(tmp_path, capsys, log_text=log(skip=(key,)))
    assert status == 1 and key in error


def test_repeated_bench_line_fails(tmp_path, capsys):
    status, _, error = figure(tmp_path, capsys, log_text=log(extra=("bench supply 1.2",)))
    assert status == 1 and "garbled" in error


@pytest.mark.parametrize("fanout", [(4, 1), (4, 3), (1.5, 1.5), (5, 4)])
def test_fanout_the_deck_did_not_place_fails(tmp_path, capsys, fanout):
    status, _, error = figure(tmp_path, capsys, log_text=log(fanout=fanout))
    assert status == 1 and "fanout" in error


def test_replica_off_its_range_fails(tmp_path, capsys):
    status, _, error = figure(tmp_path, capsys, log_text=log(vbn=0.0))
    assert status == 1 and "regulation" in error


def test_missing_files_fail(tmp_path, capsys):
    assert speed.main([str(tmp_path / "nowhere")]) == 1
    (tmp_path / "run.log").write_text(log())
    assert speed.main([str(tmp_path)]) == 1
    (tmp_path / "speed.dat").write_text("")
    assert speed.main([str(tmp_path)]) == 1
    print(capsys.readouterr().err)


# Deck wiring

def test_committed_deck_is_generated():
    assert DECK.read_text() == make_speed.deck(), "run python3 benches/make_speed.py"


def test_kit_pin_order():
    cdl = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    ports = re.findall(r"^\.SUBCKT sg13g2_mux2_1 (.*)$", cdl.read_text(), re.M | re.I)
    print(f"sg13g2_mux2_1 ports: {ports}")
    assert len(ports) == 1 and tuple(ports[0].split()) == make_speed.KIT_PINS


def instances(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith(("xt_", "xk_")):
            found[fields[0]] = fields[1:]
    return found


def test_each_arc_moves_its_own_pin():
    placed = instances(DECK.read_text())
    levels = {"t": ("low", "high"), "k": ("0", "vdd")}
    for family in speed.FAMILIES:
        for pin, side in speed.ARCS:
            name = f"{family}_{speed.tag(pin, side)}"
            nodes = placed[f"x{name}"]
            inputs = nodes[:6:2] if family == "t" else nodes[1:4]
            print(name, inputs)
            for index, input_name in enumerate(speed.INPUTS):
                expected = f"{name}_in" if input_name == pin else levels[family][side[input_name]]
                assert inputs[index] == expected
            if family == "t":
                complements = nodes[1:6:2]
                for index, input_name in enumerate(speed.INPUTS):
                    expected = (f"{name}_in_n" if input_name == pin
                                else levels[family][1 - side[input_name]])
                    assert complements[index] == expected


def test_loads_follow_the_fanout():
    text = DECK.read_text()
    blocks = re.findall(r"^\.if \(loads >= (\d)\)\n(.*?)^\.endif", text, re.M | re.S)
    assert [int(index) for index, _ in blocks] == list(range(2, make_speed.MAX_FANOUT + 1))
    chains = len(speed.FAMILIES) * len(speed.ARCS)
    for index, body in blocks:
        lines = body.strip().splitlines()
        assert lines[0] == f"icount{index} 0 count 1m"
        assert len(lines) == 1 + 2 * chains
        for family in speed.FAMILIES:
            for pin, side in speed.ARCS:
                name = f"{family}_{speed.tag(pin, side)}"
                assert any(line.startswith(f"x{name}_load{index} ") for line in lines)
                assert any(line.startswith(f"x{name}_drive_load{index} ") for line in lines)


# Hand comparison: one delay against 0.69 R C from the extracted capacitances

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    work = tmp_path_factory.mktemp("speed_hand")
    return capacitance.extract(work), work


def test_delay_against_hand_rc(netlists):
    folder, work = netlists
    netlist = capacitance.parse_netlist((folder / "tessera_mux2_1.spice").read_text())
    name, first, _ = make_speed.chain("t", "A0", {"A1": 0, "S": 0})
    lines = make_speed.deck().splitlines()
    sources = [line for line in lines if line.startswith(("vedge ", "vedge_n "))]
    assert len(sources) == 2
    extra = ["", *sources, *first] + [f".include {folder / cell}.spice" for cell in ("tessera_mux2_1", "tessera_buf_1")]
    control = [f"tran 1p {make_speed.STOP:g}n 0 {make_speed.MAX_STEP}",
               "set wr_singlescale", "set wr_vecnames",
               f"wrdata {work / 'hand.dat'} v({name}_in) v({name}_in_n) v({name}_y) v({name}_y_n)"]
    output = capacitance.simulate(capacitance.deck(netlist, extra_netlist=extra, extra_control=control), work, "hand")
    result = capacitance.breakdown(netlist, capacitance.parse_output(output, netlist))

    # Time both edges as the post script does
    waves = speed.parse_waves((work / "hand.dat").read_text())
    edges = tuple(float(f"{value:g}e-9") for value in (make_speed.RISE, make_speed.FALL, make_speed.STOP))
    delays = [arc["delay"] for arc in speed.measure_arc(waves, "t", "A0", {"A1": 0, "S": 0}, capacitance.CORNER["vdd"], edges)]
    load, total = result["load_ohm"], result["Y"]["loaded"]
    hand = 0.69 * load * total
    print(f"load {load:.0f} ohm, Y with one load {total * 1e15:.2f} fF, 0.69 R C {hand * 1e12:.1f} ps")
    print(f"bench chain: rise {delays[0] * 1e12:.1f} ps, fall {delays[1] * 1e12:.1f} ps")
    assert 6000 < load < 9000
    assert 25e-15 < total < 80e-15
    for delay in delays:
        assert delay == pytest.approx(hand, rel=0.25)


# Kit delay against the kit's own Liberty at the same slew and load

LIBERTY = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / "sg13g2_stdcell_typ_1p20V_25C.lib")


def liberty_table(text, cell, related, when, table):
    start = text.index(f"cell ({cell})")
    body = text[start:text.index("\n  cell (", start + 1)]
    for match in re.finditer(rf'related_pin : "{related}";', body):
        block = body[match.end():body.find("related_pin", match.end())]
        if f'when : "{when}";' in block and f"{table} (" in block:
            group = block[block.index(f"{table} ("):]
            index_1, index_2 = (
                [float(value) for value in re.search(rf'{name} \("([^"]*)"\)', group).group(1).split(",")]
                for name in ("index_1", "index_2"))
            rows = re.search(r"values \((.*?)\);", group, re.S).group(1)
            values = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)]
            return index_1, index_2, values
    raise AssertionError(f"no {table} of {cell} from {related} when {when}")


def interpolate(table, slew, load):
    index_1, index_2, values = table

    def bracket(axis, value):
        for position in range(len(axis) - 1):
            if axis[position] <= value <= axis[position + 1]:
                return position, (value - axis[position]) / (axis[position + 1] - axis[position])
        raise AssertionError(f"{value} is off the table's axis {axis}")

    row, share_1 = bracket(index_1, slew)
    column, share_2 = bracket(index_2, load)
    low = values[row][column] + share_2 * (values[row][column + 1] - values[row][column])
    high = values[row + 1][column] + share_2 * (values[row + 1][column + 1] - values[row + 1][column])
    return low + share_1 * (high - low)


def test_kit_delay_against_liberty(tmp_path):
    # Extract the kit cell and time its slowest arc, S with A0 high and A1 low, alone
    print("extracting sg13g2_mux2_1")
    subprocess.run(["signoff", "extract", "-j", "3", "--out", str(tmp_path / "extract"), "--to", str(tmp_path),
                    "signoff/tessera.toml", "sg13g2_mux2_1"], cwd=ROOT, check=True)
    assert (tmp_path / "sg13g2_mux2_1.spice").exists(), "signoff extract wrote no netlist for sg13g2_mux2_1"
    side = {"A0": 1, "A1": 0}
    name, first, _ = make_speed.chain("k", "S", side)
    source = [line for line in make_speed.deck().splitlines() if line.startswith("vkit_edge ")]
    text = "\n".join(["* sg13g2_mux2_1 against its Liberty", ".lib cornerMOSlv.lib mos_tt", ".temp 25",
                      ".param vdd=1.2", "vdd vdd 0 {vdd}", *source, *first,
                      f".include {tmp_path / 'sg13g2_mux2_1.spice'}", ".control", "set num_threads=1",
                      f"tran 1p {make_speed.STOP:g}n 0 {make_speed.MAX_STEP}", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata {tmp_path / 'kit.dat'} v({name}_in) v({name}_y)", ".endc", ".end", ""])
    capacitance.simulate(text, tmp_path, "kit")
    waves = speed.parse_waves((tmp_path / "kit.dat").read_text())
    edges = tuple(float(f"{value:g}e-9") for value in (make_speed.RISE, make_speed.FALL, make_speed.STOP))
    arcs = speed.measure_arc(waves, "k", "S", side, VDD, edges)

    # Read the slew of each input edge between 20 % and 80 %, as the Liberty does
    time, wave_in = waves["time"], waves[f"{name}_in"]
    liberty = LIBERTY.read_text()
    load = float(re.search(r"pin \(A0\) \{[^}]*?capacitance : ([0-9.]+);",
                           liberty[liberty.index("cell (sg13g2_mux2_1)"):]).group(1))
    for arc, (start, end), table_name in zip(arcs, ((edges[0], edges[1]), (edges[1], edges[2])),
                                             ("cell_fall", "cell_rise")):
        marks = [speed.crossings(time, wave_in, share * VDD, start, end)[0][0] for share in (0.2, 0.8)]
        slew = abs(marks[1] - marks[0])
        table = liberty_table(liberty, "sg13g2_mux2_1", "S", "(A0 * !A1)", table_name)
        expected = interpolate(table, slew * 1e9, load) * 1e-9
        print(f"{arc['where']}: bench {arc['delay'] * 1e12:.1f} ps, Liberty {table_name} {expected * 1e12:.1f} ps "
              f"at {slew * 1e12:.1f} ps and {load * 1e3:.2f} fF")
        assert arc["delay"] == pytest.approx(expected, rel=0.1)
