# Steering sweep and delay bench of the body study

import shutil

import pytest

from study.body import candidates as cands
from study.body import delay, simulate, sweep
from study.body.sweep import SweepError


def record(swing, droop=0.02, margin=0.2, current=40e-6):
    return {"function": "probe", "vector": {}, "swing": swing, "droop": droop, "margin": margin,
            "current": current, "current_least": current}


def summary(**values):
    base = {"swing": 0.30, "droop": 0.02, "margin": 0.2}
    base.update(values)
    return base


def test_swing_is_signed_by_the_expected_value():
    assert sweep.signed_swing(1.05, 0.78, 1) == pytest.approx(0.27)
    assert sweep.signed_swing(1.05, 0.78, 0) == pytest.approx(-0.27)
    assert sweep.signed_swing(0.78, 1.05, 0) == pytest.approx(0.27)


@pytest.mark.parametrize("key, lowest, values, pick", [
    ("swing", True, (0.26, 0.24), 0.24),
    ("swing", True, (0.24, 0.26), 0.24),
    ("droop", False, (0.03, 0.06), 0.06),
    ("droop", False, (0.06, 0.03), 0.06),
    ("margin", True, (0.15, 0.09), 0.09),
    ("margin", True, (0.09, 0.15), 0.09),
])
def test_worst_is_picked_in_either_order(key, lowest, values, pick):
    records = [record(0.3), record(0.3)]
    for item, value in zip(records, values):
        item[key] = value
    assert sweep.worst(records, key, lowest)[key] == pick


def test_worst_of_nothing_fails():
    with pytest.raises(SweepError):
        sweep.worst([], "swing")


@pytest.mark.parametrize("key, at_limit, past_limit", [
    ("swing", 0.25, 0.2499),
    ("droop", 0.05, 0.0501),
    ("margin", 0.10, 0.0999),
])
def test_limits_hold_at_the_limit_and_miss_just_past_it(key, at_limit, past_limit):
    assert sweep.judge(summary(**{key: at_limit})) == []
    assert sweep.judge(summary(**{key: past_limit})) == [key]


def test_summary_names_the_worst_vector():
    records = [record(0.27), record(0.245, droop=0.051, margin=0.099)]
    records[1]["function"], records[1]["vector"] = "tessera_maj3_1", {"A": 0, "B": 1, "C": 1}
    result = sweep.summarize(records, [0.38, 0.78, 18e-6, 18e-6], 1.08)
    assert result["swing"] == 0.245 and "tessera_maj3_1" in result["swing_at"]
    assert result["misses"] == ["swing", "droop", "margin"]
    assert result["replica_swing"] == pytest.approx(0.30)
    assert result["replica_current"] == pytest.approx(36e-6)


def probe_function():
    return cands.Function("tessera_buf_1", "probe", ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"], ["A"],
                          ("Y", "Y_N"), ["x3", "x13"], lambda values: values["A"])


def test_output_lines_are_read_and_checked():
    function = probe_function()
    plan = [("xbuf_a1", function, {"A": 1})]
    good = ("BIAS 0.38 0.78 1.8e-05 1.8e-05\nOUT xbuf_a1 1.06 0.78\n"
            "TAIL xbuf_a1 x3 0.4 0.19 1.8e-05\nTAIL xbuf_a1 x13 0.4 0.2 1.8e-05\n")
    rows = sweep.read_rows(good)
    records = sweep.evaluate(plan, rows, 1.08)
    assert records[0]["swing"] == pytest.approx(0.28)
    assert records[0]["margin"] == pytest.approx(0.2)
    assert records[0]["current"] == pytest.approx(36e-6)

    # A lost tail line, a garbled value and a missing bias line must all fail
    with pytest.raises(SweepError, match="tail lines"):
        sweep.evaluate(plan, sweep.read_rows(good.replace("TAIL xbuf_a1 x13 0.4 0.2 1.8e-05\n", "")), 1.08)
    with pytest.raises(SweepError, match="cannot read"):
        sweep.read_rows(good.replace("1.06", "1.06x"))
    with pytest.raises(SweepError, match="no BIAS"):
        sweep.read_rows(good.replace("BIAS", "BIAS_LOST"))
    with pytest.raises(SweepError, match="no output line"):
        sweep.evaluate(plan, sweep.read_rows(good.replace("OUT xbuf_a1", "OUT xother")), 1.08)


def test_latch_vectors_start_against_d():
    function = cands.Function("tessera_latch_1", "probe", [], ["D", "GATE"], ("Q", "Q_N"), [],
                              lambda values: values["D"] if values["GATE"] else values["Q"], state="Q")
    vectors = list(function.vectors())
    print(vectors)
    assert len(vectors) == 4
    assert all(vector["D"] != vector["Q"] for vector in vectors)
    hold = [vector for vector in vectors if vector["GATE"] == 0]
    assert all(function.expected(vector) == vector["Q"] for vector in hold)


def test_two_stage_maj3_wiring_computes_the_majority():
    # Stage: Y = S ? A1 : A0, with each port wired as in the cascade table
    def stage(wiring, values):
        nets = wiring.split()
        level = {"VDD": 1, "VSS": 0, **values}
        value = {}
        for net in nets[:6]:
            if net.endswith("_N") or net.endswith("_n"):
                value[net] = 1 - level[net[:-2]]
            else:
                value[net] = level[net]
        a0, a1, select = value[nets[0]], value[nets[2]], value[nets[4]]
        return a1 if select else a0

    for name in ("tessera_maj3_1", "tessera_ao21_1"):
        spec = cands.definition(name)
        truth = cands.truth_function(spec)
        (_, first), (_, second) = cands.CASCADES[name]
        for bits in range(8):
            values = dict(zip(spec.inputs, ((bits >> 2) & 1, (bits >> 1) & 1, bits & 1)))
            inner = stage(first, values)
            assert inner == cands.truth_of(cands.INTERNAL[name][1], values)
            assert stage(second, dict(values, s=inner)) == truth(values), (name, values)


def test_header_refuses_unknown_corners_and_kits():
    lines, vdd = simulate.header("ss_hot", "res_wcs")
    assert lines[0] == ".lib cornerMOSlv.lib mos_ss" and vdd == 1.08
    assert simulate.header("tt", "res_bcs", mismatch=True)[0][1] == ".lib cornerRES.lib res_bcs_mismatch"
    with pytest.raises(simulate.SimulationError, match="corner"):
        simulate.header("ff", "res_typ")
    with pytest.raises(simulate.SimulationError, match="resistor corner"):
        simulate.header("tt", "res_high")
    with pytest.raises(simulate.SimulationError, match="nokit"):
        simulate.header("tt", "res_typ", kit="nokit")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_simulation_is_never_a_pass(tmp_path):
    broken = "* broken deck\nV1 a 0 1\nX1 a 0 nosuchcell\n.control\nop\necho DONE\n.endc\n.end\n"
    with pytest.raises(simulate.SimulationError):
        simulate.run(broken, tmp_path / "broken", expect=("DONE",))
    quiet = "* quiet deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(simulate.SimulationError, match="DONE"):
        simulate.run(quiet, tmp_path / "quiet", expect=("DONE",))
    good = "* good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet va = v(a)\nprint va\necho DONE\n.endc\n.end\n"
    output = simulate.run(good, tmp_path / "good", expect=("DONE",))
    assert simulate.figures(output)["va"] == pytest.approx(1.0)


def test_delay_arcs_pair_edges_and_pick_the_slowest():
    plan = [("a0", "A", {})]
    figures = {"a0_in1": 1.0e-9, "a0_out1": 1.1e-9, "a0_single1": 1.101e-9,
               "a0_in2": 3.0e-9, "a0_out2": 3.12e-9, "a0_single2": 3.119e-9, "a0_level0": -0.3}
    arcs = delay.arcs_from(figures, plan)
    assert [arc["output"] for arc in arcs] == ["rise", "fall"]
    assert [round(arc["delay_ps"], 3) for arc in arcs] == [100.0, 120.0]
    assert delay.slowest(arcs)["delay_ps"] == pytest.approx(120.0)
    assert delay.slowest(arcs[::-1])["delay_ps"] == pytest.approx(120.0)

    # An inverting arc starts high
    assert [arc["output"] for arc in delay.arcs_from(dict(figures, a0_level0=0.3), plan)] == ["fall", "rise"]

    # A failed measure, or an output edge before its input, fails
    with pytest.raises(SweepError, match="failed"):
        delay.arcs_from({key: value for key, value in figures.items() if key != "a0_out2"}, plan)
    with pytest.raises(SweepError, match="before its input"):
        delay.arcs_from(dict(figures, a0_out1=0.9e-9), plan)
    with pytest.raises(SweepError):
        delay.slowest([])


@pytest.mark.parametrize("line, fails", [
    ("Warning: Dynamic gmin stepping failed", False),
    ("Warning: singular matrix:  check node x.n1", False),
    (" meas tran a0_in1 when a0_din=0 cross=1 failed!", True),
    ("Error: no such vector as 'v(x)'", True),
    ("run simulation(s) aborted", True),
    ("doAnalyses: TRAN:  Timestep too small", True),
    ("a0_in1              =  9.351790e-10", False),
])
def test_output_lines_that_void_a_run(line, fails):
    assert bool(simulate.FAILURES.search(line)) == fails
