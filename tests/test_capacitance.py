# Capacitance breakdown tests: parsing, the parts against an AC measurement, and the committed report
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "doc" / "capacitance.rst"

spec = importlib.util.spec_from_file_location("capacitance", ROOT / "benches" / "capacitance.py")
capacitance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(capacitance)

PORTS = " ".join(capacitance.PORTS)
SMALL = f"""* small netlist
.subckt tessera_mux2_1 {PORTS}
X0 Y A0_N m00 VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.13u
X1 m00 A0 Y_N VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.13u
X2 VDD y1 VSS rppd l=4.6u w=0.5u
X3 y1 Y VSS rppd l=4.6u w=0.5u
X4 VDD n1 VSS rppd l=4.6u w=0.5u
X5 n1 Y_N VSS rppd l=4.6u w=0.5u
Cw0 A0 A0_N 1.5e-15
Cw1 A0_N A0 0.25e-15
Cw2 A0 VSS 2e-15
Cw3 Y Y_N 3e-15
Cw4 VSS Y 1e-15
Rfloat0 n1 0 1e15
.ends tessera_mux2_1
"""


def caps(**values):
    base = dict.fromkeys(capacitance.DEVICE_VALUES, 0.0)
    base.update(values)
    return base


# Netlist and output parsing

def test_small_netlist_parts():
    netlist = capacitance.parse_netlist(SMALL)
    values = {"x0": caps(cdd=1e-15, cgdol=2e-15, cjd=3e-15, css=10e-15, cgsol=20e-15, cjs=30e-15, cgg=100e-15),
              "x1": caps(cgg=4e-15, cgsol=5e-15, cgdol=6e-15, css=7e-15, cjs=8e-15)}
    y = capacitance.node_parts(netlist, values, "Y", "Y_N")
    print("Y", y)
    assert y["gate"] == pytest.approx(3e-15)
    assert y["junction"] == pytest.approx(3e-15)
    assert y["wiring"] == pytest.approx(1e-15)
    assert y["coupling"] == pytest.approx(3e-15)
    y_n = capacitance.node_parts(netlist, values, "Y_N", "Y")
    assert y_n["gate"] == pytest.approx(12e-15) and y_n["junction"] == pytest.approx(8e-15)
    a0 = capacitance.node_parts(netlist, values, "A0", "A0_N")
    print("A0", a0)
    assert a0["gate"] == pytest.approx(15e-15) and a0["junction"] == 0
    assert a0["wiring"] == pytest.approx(2e-15)

    # Count a complement capacitor written in either order
    assert a0["coupling"] == pytest.approx(1.75e-15)
    a0_n = capacitance.node_parts(netlist, values, "A0_N", "A0")
    assert a0_n["coupling"] == pytest.approx(1.75e-15) and a0_n["wiring"] == 0


def test_load_segments():
    assert capacitance.load_segment(capacitance.parse_netlist(SMALL)) == ("0.5u", "4.6u", 2)
    uneven = SMALL.replace("X5 n1 Y_N VSS rppd l=4.6u w=0.5u", "X5 n1 Y_N VSS rppd l=4.2u w=0.5u")
    with pytest.raises(capacitance.BenchError, match="differ"):
        capacitance.load_segment(capacitance.parse_netlist(uneven))
    odd = SMALL.replace("X5 n1 Y_N VSS rppd l=4.6u w=0.5u\n", "")
    with pytest.raises(capacitance.BenchError, match="not two equal chains"):
        capacitance.load_segment(capacitance.parse_netlist(odd))


@pytest.mark.parametrize("change, message", [
    (("Cw4 VSS Y 1e-15", "Cw4 VSS Y 1e-15 extra"), "unparsed"),
    (("Cw4 VSS Y 1e-15", "Cw4 VSS Y 1x-15"), "not a value"),
    (("Cw4 VSS Y 1e-15", "L1 VSS Y 1n"), "unparsed"),
    ((".subckt tessera_mux2_1 A0", ".subckt tessera_mux2_1 A1 A0"), "ports"),
    (("tessera_mux2_1 A0", "tessera_buf_1 A0"), "not tessera_mux2_1"),
])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(capacitance.BenchError, match=message):
        capacitance.parse_netlist(SMALL.replace(*change, 1))


def test_netlist_without_wiring_fails():
    bare = "\n".join(line for line in SMALL.splitlines() if not line.startswith("Cw"))
    with pytest.raises(capacitance.BenchError, match="no devices or no wiring"):
        capacitance.parse_netlist(bare)


def good_output(netlist):
    lines = ["chain 2.2e-05"]
    for name, (_, _, loaded) in capacitance.MEASUREMENTS.items():
        for device in netlist["devices"]:
            for prefix in ("device", "load") if loaded else ("device",):
                lines.append(f"{prefix} {name} {device['name']} " + " ".join(["1e-15"] * len(capacitance.DEVICE_VALUES)))
        lines += [f"ac {name} 1e-6", f"ac {name}_n 1e-6"]
    lines.append("ac segment 3e-8")
    return lines


def test_output_parses():
    netlist = capacitance.parse_netlist(SMALL)
    measured = capacitance.parse_output("\n".join(good_output(netlist)), netlist)
    assert measured["load_ohm"] == pytest.approx(capacitance.SWING / 2 / 2.2e-5)
    assert measured["admittance"]["segment"] == pytest.approx(3e-8 / (2 * 3.141592653589793 * capacitance.FREQUENCY))


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("device a1 x1 ")], "no device line"),
    (lambda lines: [line for line in lines if not line.startswith("load s x0 ")], "no load line"),
    (lambda lines: [line for line in lines if line != "ac y_bare_n 1e-6"], "no ac line"),
    (lambda lines: [line for line in lines if not line.startswith("chain")], "no load chain"),
    (lambda lines: ["chain -2e-5" if line.startswith("chain") else line for line in lines], "no load chain"),
    (lambda lines: lines + ["device y x0 1e-15 nan 1 1 1 1 1"], "finite"),
    (lambda lines: lines + ["ac y 1e-6 2e-6"], "garbled"),
    (lambda lines: lines + ["device y x0 1e-15"], "garbled"),
    (lambda lines: lines + ["ac y one"], "garbled"),
])
def test_broken_output_fails(edit, message):
    netlist = capacitance.parse_netlist(SMALL)
    with pytest.raises(capacitance.BenchError, match=message):
        capacitance.parse_output("\n".join(edit(good_output(netlist))), netlist)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(capacitance.BenchError, match="ngspice"):
        capacitance.simulate("* broken\nxnothing a b nosuchmodel\n.control\nop\n.endc\n.end\n", tmp_path)


# The drawn body, once through ngspice

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    work = tmp_path_factory.mktemp("capacitance")
    folder = capacitance.extract(work)
    netlist = capacitance.parse_netlist((folder / "tessera_mux2_1.spice").read_text())
    return capacitance.measure(folder, work), netlist


def test_parts_add_up_to_the_ac_measurement(measured):
    # The bare output has no Miller part, so its parts must give the in-circuit figure
    result, _ = measured
    for node in ("Y", "Y_N"):
        parts = result[node]
        print(f"{node}: parts {parts['delay'] * 1e15:.2f} fF, AC {parts['measured_bare'] * 1e15:.2f} fF")
        assert parts["delay"] == pytest.approx(parts["measured_bare"], rel=0.06)


@pytest.mark.xfail(reason="the compact body couples Y to Y_N by 0.04 fF, far under the 1.3 fF between the parts "
                          "and the AC figure, so the sum can no longer show that the coupling counts twice")
def test_complement_coupling_counts_twice(measured):
    result, _ = measured
    for node in ("Y", "Y_N"):
        parts = result[node]
        once = parts["delay"] - parts["coupling"]
        print(f"{node}: parts {parts['delay'] * 1e15:.2f} fF, coupling once {once * 1e15:.2f} fF, "
              f"AC {parts['measured_bare'] * 1e15:.2f} fF")

        # Count the complement coupling once and the sum falls further from the measurement
        assert abs(once - parts["measured_bare"]) > abs(parts["delay"] - parts["measured_bare"])


def test_every_part_is_there(measured):
    result, netlist = measured
    coupling = {frozenset((first, second)): value for first, second, value in netlist["capacitors"]}
    for true, complement in capacitance.PAIRS:
        for node in (true, complement):
            parts = result[node]
            print(node, {key: f"{value * 1e15:.2f}" for key, value in parts.items() if key != "outputs"})
            assert parts["gate"] > 1e-15
            assert parts["wiring"] > 0.1e-15
            assert parts["coupling"] == pytest.approx(coupling[frozenset((true, complement))])
            assert parts["measured"] > 0.5 * parts["delay"]
            assert (parts["junction"] > 1e-15) == (true == "Y")


def test_load_resistance_by_hand(measured):
    # Sheet resistance of rppd and its two heads for each segment
    result, _ = measured
    width, length, segments = result["segment"]
    width, length = capacitance.value(width), capacitance.value(length)
    hand = segments * (260 * length / width + 2 * 35e-6 / width)
    print(f"load {result['load_ohm']:.0f} ohm, by hand {hand:.0f} ohm")
    assert result["load_ohm"] == pytest.approx(hand, rel=0.05)


def test_committed_report_is_current(measured):
    # Render again with the command that the report names
    result, _ = measured
    text = REPORT.read_text(encoding="utf-8")
    commands = re.findall(r"^    (python3 benches/capacitance\.py .*)$", text, re.M)
    assert len(commands) == 1, "the report names no single command"
    print(f"report made by: {commands[0]}")
    assert text == capacitance.render(result, command=commands[0]), f"run {commands[0]}"
