# Bias bench tests: figures, input checks, deck and hand comparisons
import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias.sp"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bias = load("bias")
make_bias = load("make_bias")

END = bias.STARTUP_END_US * 1e-6
SWITCH = bias.SWITCH_NS * 1e-9
VBN = 0.45


def settle(time, start, tau, final=VBN):
    """VBN rising from 0 V at start with time constant tau; it enters the 1 % band at start + tau ln 100."""
    return 0.0 if time <= start else final * (1 - math.exp(-(time - start) / tau))


def write_startup(folder, taus=(0.2e-6, 0.1e-6), end=END):
    lines = []
    for index in range(round(end / 5e-9) + 1):
        time = index * 5e-9
        lines.append(f"{time:.6e} {settle(time, 0.3e-6, taus[0]):.9e} {time:.6e} {settle(time, 0.3e-6, taus[1]):.9e}")
    (folder / bias.STARTUP_FILE).write_text("\n".join(lines) + "\n")


def write_ripple(folder, dip_mv=3.0, bump_mv=1.0, end=None):
    """A dip and a bump of known height after the cells switch, on a settled VBN."""
    end = end if end is not None else SWITCH + bias.RIPPLE_WINDOW_NS * 1e-9
    lines = []
    for index in range(round(end / 20e-12) + 1):
        time = index * 20e-12
        phase = (time - SWITCH) / 1e-9
        value = VBN
        if time >= SWITCH:
            value += -dip_mv * 1e-3 * math.exp(-((phase - 4) ** 2)) + bump_mv * 1e-3 * math.exp(-((phase - 8) ** 2))
        lines.append(f"{time:.6e} {value:.9e}")
    (folder / bias.RIPPLE_FILE).write_text("\n".join(lines) + "\n")


def write_all(folder, **loop):
    write_startup(folder)
    write_ripple(folder)
    write_loop(folder, **loop)


def two_pole(frequency, gain=100.0, first=1e6, second=300e6, sign=1):
    s = 1j * frequency
    return sign * gain / ((1 + s / first) * (1 + s / second))


def write_loop(folder, **model):
    lines = []
    for index in range(141):
        frequency = 1e3 * 10 ** (index / 20)
        value = two_pole(frequency, **model)
        phase = math.degrees(math.atan2(value.imag, value.real))
        lines.append(f"{frequency:.6e} {20 * math.log10(abs(value)):.6e} {frequency:.6e} {phase:.6e}")
    (folder / bias.LOOP_FILE).write_text("\n".join(lines) + "\n")


def expected_margin(gain=100.0, first=1e6, second=300e6):
    low, high = first, 10 * second
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def run_post(folder, capsys):
    status = bias.main([str(folder)])
    captured = capsys.readouterr()
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    print(f"post: status {status}, figures {found}, errors {captured.err.strip()!r}")
    return status, found, captured.err


def test_known_figures(tmp_path, capsys):
    write_all(tmp_path)
    status, found, _ = run_post(tmp_path, capsys)
    assert status == 0
    assert set(found) == {"start_us", "phase_margin_deg", "vbn_ripple_mv"}
    assert found["start_us"] == pytest.approx((0.3e-6 + 0.2e-6 * math.log(100)) * 1e6, abs=0.01)
    assert found["vbn_ripple_mv"] == pytest.approx(3.0, abs=0.02)
    assert found["phase_margin_deg"] == pytest.approx(expected_margin(), abs=0.3)


@pytest.mark.parametrize("taus", [(0.2e-6, 0.1e-6), (0.1e-6, 0.2e-6)])
def test_start_up_takes_the_slower_load(tmp_path, capsys, taus):
    write_all(tmp_path)
    write_startup(tmp_path, taus=taus)
    status, found, _ = run_post(tmp_path, capsys)
    assert status == 0
    assert found["start_us"] == pytest.approx((0.3e-6 + max(taus) * math.log(100)) * 1e6, abs=0.01)


@pytest.mark.parametrize("dip_mv, bump_mv", [(3.0, 1.0), (1.0, 3.0)])
def test_ripple_takes_the_larger_excursion(tmp_path, capsys, dip_mv, bump_mv):
    write_all(tmp_path)
    write_ripple(tmp_path, dip_mv=dip_mv, bump_mv=bump_mv)
    status, found, _ = run_post(tmp_path, capsys)
    assert status == 0
    assert found["vbn_ripple_mv"] == pytest.approx(max(dip_mv, bump_mv), abs=0.02)


@pytest.mark.parametrize("second", [30e6, 300e6])
def test_phase_margin_of_a_two_pole_loop(tmp_path, capsys, second):
    write_all(tmp_path, second=second)
    status, found, _ = run_post(tmp_path, capsys)
    assert status == 0
    assert found["phase_margin_deg"] == pytest.approx(expected_margin(second=second), abs=0.3)


def garble(folder, name, line, text):
    lines = (folder / name).read_text().splitlines()
    lines[line] = text
    (folder / name).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / bias.STARTUP_FILE).unlink(), "no startup.txt"),
    (lambda folder: (folder / bias.LOOP_FILE).unlink(), "no loop.txt"),
    (lambda folder: (folder / bias.RIPPLE_FILE).unlink(), "no ripple.txt"),
    (lambda folder: garble(folder, bias.STARTUP_FILE, 5, "1e-8 0.1 1e-8 nan"), "not a finite number"),
    (lambda folder: garble(folder, bias.STARTUP_FILE, 5, "1e-8 0.1 1e-8"), "3 columns"),
    (lambda folder: garble(folder, bias.LOOP_FILE, 3, "1e4 40 1e4 x"), "not a number"),
    (lambda folder: garble(folder, bias.LOOP_FILE, 3, "1e4 40 2e4 -3"), "do not share one scale"),
    (lambda folder: garble(folder, bias.STARTUP_FILE, 5, "1 0.1 1 0.1"), "does not rise"),
    (lambda folder: (folder / bias.LOOP_FILE).write_text(""), "holds 0 rows"),
])
def test_damaged_input_fails(tmp_path, capsys, damage, message):
    write_all(tmp_path)
    damage(tmp_path)
    status, found, errors = run_post(tmp_path, capsys)
    assert status == 1
    assert found == {}
    assert message in errors


@pytest.mark.parametrize("model, message", [
    ({"sign": -1}, "not negative"),
    ({"gain": 0.5}, "no loop to judge"),
    ({"gain": 1e6, "first": 1e9, "second": 1e12}, "stays above 0 dB"),
])
def test_bad_loop_fails(tmp_path, capsys, model, message):
    write_all(tmp_path, **model)
    status, found, errors = run_post(tmp_path, capsys)
    assert status == 1 and found == {}
    assert message in errors


def test_unsettled_or_short_transient_fails(tmp_path, capsys):
    write_all(tmp_path)
    write_startup(tmp_path, taus=(2e-6, 0.1e-6))
    status, _, errors = run_post(tmp_path, capsys)
    assert status == 1 and "never settles" in errors
    write_startup(tmp_path, end=END / 2)
    status, _, errors = run_post(tmp_path, capsys)
    assert status == 1 and "before 4e-06 s" in errors
    write_startup(tmp_path)
    write_ripple(tmp_path, end=SWITCH + 5e-9)
    status, _, errors = run_post(tmp_path, capsys)
    assert status == 1 and "before the ripple window ends" in errors


def test_ripple_from_an_unbiased_start_fails(tmp_path, capsys):
    write_all(tmp_path)
    lines = [f"{index * 20e-12:.6e} {index * 1e-5:.9e}" for index in range(700)]
    (tmp_path / bias.RIPPLE_FILE).write_text("\n".join(lines) + "\n")
    status, found, errors = run_post(tmp_path, capsys)
    assert status == 1 and found == {}
    assert "did not start from the bias" in errors


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bias.main([]) == 2


def test_committed_deck_is_the_generated_one():
    text = DECK.read_text()
    print(f"{DECK}: {len(text.splitlines())} lines")
    assert text == make_bias.deck(), "benches/bias.sp differs from what benches/make_bias.py writes"
    assert text.splitlines()[0].startswith("* "), "the deck needs a title line"
    assert "Generated by benches/make_bias.py. Do not edit." in text
    assert re.search(r"^x\S* .* tessera_bias_1$", text, re.M)
    assert re.search(r"^x\S* .* tessera_buf_1 m=\{cells\}$", text, re.M)
    assert f"m={make_bias.MANY}" in text
    for name in ("tail_ua", "swing_v"):
        assert f'echo "{name} = ' in text
    for name in (bias.STARTUP_FILE, bias.LOOP_FILE, bias.RIPPLE_FILE):
        assert f"wrdata {name} " in text


def test_writer_writes_where_asked(tmp_path):
    out = tmp_path / "bias.sp"
    assert make_bias.main(["--out", str(out)]) == 0
    assert out.read_text() == make_bias.deck()


# Hand comparisons on the bench's own netlist at tt, res_typ, 25 C, schematics
VDD = 1.2
# rppd at res_typ: 260 ohm/sq and 70 ohm at each head of a 0.5 um wide segment. The kit's
# subcircuit and its r3_cmc model each add 6 nm to the width, so the body is 0.512 um wide.
SEGMENT_OHM = 260 * 4.6 / 0.512 + 2 * 35e-6 / 0.5e-6
LOAD_OHM = 3 * SEGMENT_OHM


def schematic(name):
    return "\n".join("X" + line if line[:1] in "Mm" else line
                     for line in (ROOT / "cdl" / f"{name}.cdl").read_text().splitlines())


def operating_point(ngspice, netlist_edit=lambda text: text):
    lines = DECK.read_text().splitlines()
    netlist = netlist_edit("\n".join(lines[1:lines.index(".control")]))
    deck = "\n".join([
        "* bias bench operating point, hand comparison",
        ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".temp 25", f".param vdd={VDD}",
        schematic("tessera_bias_1"), schematic("tessera_buf_1"), netlist,
        ".control", "op",
        *[line for line in lines[lines.index(".control"):lines.index("* Loop gain")] if line.startswith(("let", "echo"))],
        'echo "hand $&@n.xunit.xmtail.nsg13_lv_nmos[ids]"', ".endc", ".end", ""])
    output = ngspice(deck)
    found = {name: float(value) for name, value in re.findall(r"^(tail_ua|swing_v) = (\S+)$", output, re.M)}
    assert set(found) == {"tail_ua", "swing_v"}, "the deck printed no tail_ua or swing_v"
    hand = re.search(r"^hand (\S+)$", output, re.M)
    assert hand, "no tail device current"
    found["tail_device_ua"] = abs(float(hand.group(1))) * 1e6
    print(f"operating point: {found}")
    return found


def test_tail_current_is_swing_over_load(ngspice):
    found = operating_point(ngspice)
    hand_ua = found["swing_v"] / LOAD_OHM * 1e6
    print(f"tail {found['tail_ua']:.2f} uA, swing {found['swing_v']:.4f} V over {LOAD_OHM:.0f} ohm = {hand_ua:.2f} uA")
    assert 0.25 < found["swing_v"] < 0.35
    assert found["tail_ua"] == pytest.approx(hand_ua, rel=0.01)


def test_buffer_leakage_is_tail_current_times_vdd(ngspice):
    found = operating_point(ngspice)
    leakage_uw = found["tail_ua"] * VDD
    hand_uw = found["tail_device_ua"] * VDD
    print(f"leakage {leakage_uw:.2f} uW against tail device {found['tail_device_ua']:.2f} uA x {VDD} V = {hand_uw:.2f} uW")
    assert leakage_uw == pytest.approx(hand_uw, rel=0.01)


def test_leakage_check_catches_the_bias_cell_on_the_cell_supply(ngspice):
    found = operating_point(ngspice, lambda text: text.replace("xbias_one vbn_one vdd 0", "xbias_one vbn_one unit_vdd 0"))
    ratio = found["tail_ua"] / found["tail_device_ua"]
    print(f"with the bias cell on the cell's supply the leakage is {ratio:.2f} times the tail current")
    assert ratio > 2
