# Hand comparisons of the steering and headroom figures
import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "steering.sp"
NETLIST = ROOT / "build" / "extracted" / "tessera_buf_1.spice"
BIAS = ROOT / "build" / "extracted" / "tessera_bias_1.spice"

spec = importlib.util.spec_from_file_location("steering", ROOT / "benches" / "steering.py")
steering = importlib.util.module_from_spec(spec)
spec.loader.exec_module(steering)

# Measure the load and the off device beside the bench's own buffer vector
HAND = """
vsense vdd vdd_cell 0
{load}
bload load_end 0 i=i(vsense)
eoff_drain off_drain 0 buf_1_y 0 1
voff off_drain off_sense 0
eoff_source off_source 0 xbuf_1.m00 0 1
xoff off_sense low off_source 0 sg13_lv_nmos {off}
"""


@pytest.fixture(scope="module")
def netlist():
    # Extract again every time, because a netlist left from an older layout would pass unnoticed
    print("extracting tessera_buf_1 and tessera_bias_1")
    NETLIST.unlink(missing_ok=True)
    BIAS.unlink(missing_ok=True)
    subprocess.run(["signoff", "extract", "signoff/tessera.toml", "tessera_buf_1", "tessera_bias_1"], cwd=ROOT,
                   check=True)
    assert NETLIST.exists(), "signoff extract wrote no netlist for tessera_buf_1"
    assert BIAS.exists(), "signoff extract wrote no netlist for tessera_bias_1"
    return NETLIST


def tail_fingers(path):
    fingers = re.findall(r"^(X\w+) (\S+) VBN (\S+) VSS sg13_lv_nmos .*\bl=0\.5u", path.read_text(), re.M)
    assert len(fingers) == 2 and all("t" in (drain, source) for _, drain, source in fingers), fingers
    return [name.lower() for name, _, _ in fingers]


def hand_elements(path):
    text = path.read_text()

    # Copy the load segments and the off device of the top pair
    # Leave out the tail resistor, which has the tail's source on one end
    segments = [size for first, second, size in re.findall(r"^X\w+ (\S+) (\S+) VSS rppd (.*)$", text, re.M)
                if "ts" not in (first, second)]
    assert len(segments) % 2 == 0 and len(set(segments)) == 1, segments
    chain = ["vdd"] + [f"load{index}" for index in range(1, len(segments) // 2)] + ["load_end"]
    load = "\n".join(f"xload{index} {chain[index - 1]} {chain[index]} 0 rppd {segments[0]}"
                      for index in range(1, len(chain)))
    off = re.findall(r"^X\w+ (?:Y A_N m00|m00 A_N Y) VSS sg13_lv_nmos (.*)$", text, re.M)
    assert len(off) == 1, "no single device with its gate on A_N between Y and m00"
    return HAND.format(load=load, off=off[0])


def buffer_deck(path, corner, extra_control):
    process, res, temp, vdd, error = corner
    lines = DECK.read_text().splitlines()
    start = lines.index("* Every legal vector of every cell")
    header = [line for line in lines[1:start] if not line.startswith("*")]
    instance = [line for line in lines if line.split()[:1] in (["xbuf_1"], ["ebuf_1_drain"], ["ebuf_1_source"],
                                                                ["xbuf_1_copy"])]
    assert len(instance) == 4, "the deck has no tessera_buf_1 vector with A high"
    instance[0] = instance[0].replace(" vbn vdd 0 tessera_buf_1", " vbn vdd_cell 0 tessera_buf_1")
    force = [line for line in lines if line.startswith("vforce ")]

    # Keep the bench's control lines but those of the other vectors
    control = lines[lines.index(".control"):lines.index(".endc")]
    control = [line for line in control
               if all(tag == "buf_1" for tag in re.findall(r"\b(?:x|v\()?((?:buf|mux2|and2|xor2|maj3|ao21|latch)_\d+(?:_q\d)?)", line))]
    assert sum(line.strip().startswith('echo "vector') for line in control) == 1
    ending = control.index("else")
    return "\n".join([
        "* hand comparison of tessera_buf_1",
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerRES.lib res_{res}",
        f".temp {temp}",
        f".param vdd={vdd} vbn_error_mv={error}",
        f".include {path}",
        f".include {BIAS}",
        *header, *instance, *force, hand_elements(path),
        *control[:ending], *("  " + line for line in extra_control), *control[ending:], ".endc", ".end", ""])


def numbers(output, key, count):
    match = re.search(rf"^{key} (.*)$", output, re.M)
    assert match, f"ngspice printed no {key} line"
    values = [float(field) for field in match.group(1).split()]
    assert len(values) == count, match.group(0)
    return values


def bench_row(output):
    supply, _, rows = steering.parse(output)
    return steering.evaluate(rows[("tessera_buf_1", "A=1")], supply), supply


def test_swing_is_load_times_steered_current(netlist, ngspice):
    control = ["let hand_tail = i(vsense)[last]", "let hand_load = v(load_end)[last]", "let hand_off = i(voff)[last]",
               'echo "hand $&hand_tail $&hand_load $&hand_off"']
    output = ngspice(buffer_deck(netlist, ("tt", "typ", 25, 1.2, 0), control))
    row, supply = bench_row(output)
    tail, load_end, off = numbers(output, "hand", 3)
    load = (supply - load_end) / tail

    # The on load carries the tail less the off current, which drops on the other load
    swing = (tail - 2 * off) * load
    droop = off * load
    print(f"tail {tail * 1e6:.2f} uA, load {load:.0f} ohm, off {off * 1e9:.1f} nA")
    print(f"swing {row['swing']:.5f} V against {swing:.5f} V, droop {row['droop']:.5f} V against {droop:.5f} V")
    assert 30e-6 < tail < 52e-6
    assert 6000 < load < 9000
    assert row["swing"] == pytest.approx(swing, abs=0.003)
    assert row["droop"] == pytest.approx(droop, abs=0.0005)


def test_tail_margin_against_the_tail_fingers(netlist, ngspice):
    fingers = tail_fingers(netlist)
    control = [f'echo "finger {name} $&@n.xbuf_1.{name}.nsg13_lv_nmos[vdss] '
               f'$&@n.xbuf_1.{name}.nsg13_lv_nmos[ids] $&@n.xbuf_1.{name}.nsg13_lv_nmos[gm]"' for name in fingers]
    output = ngspice(buffer_deck(netlist, ("ss", "wcs", 125, 1.08, 10), control))
    row, _ = bench_row(output)

    # Read each finger's own saturation voltage, and take 2 Id/gm by hand
    for name in fingers:
        vdss, ids, gm = numbers(output, f"finger {name}", 3)
        overdrive = 2 * abs(ids) / gm
        print(f"{name}: vdss {vdss:.4f} V, 2 Id/gm {overdrive:.4f} V, bench copy {row['vdss']:.4f} V")
        print(f"margin {row['margin']:.4f} V against {row['tail'] - overdrive:.4f} V by hand")
        assert row["vdss"] == pytest.approx(vdss, abs=0.001)
        assert row["margin"] == pytest.approx(row["tail"] - overdrive, abs=0.02)
    assert 0.05 < row["vdss"] < 0.4
