# Chain delay of the body candidates

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from study.body import candidates as cands
from study.body import simulate
from study.body.sweep import PARALLEL, SweepError, connect

# Arcs: the input that moves and the side states that let it reach the output
ARCS = {
    "tessera_buf_1": [("A", {})],
    "tessera_mux2_1": [("A0", {"S": 0, "A1": 0}), ("A0", {"S": 0, "A1": 1}),
                       ("A1", {"S": 1, "A0": 0}), ("A1", {"S": 1, "A0": 1}),
                       ("S", {"A0": 0, "A1": 1}), ("S", {"A0": 1, "A1": 0})],
    "tessera_maj3_1": [("A", {"B": 0, "C": 1}), ("A", {"B": 1, "C": 0}),
                       ("B", {"A": 0, "C": 1}), ("B", {"A": 1, "C": 0}),
                       ("C", {"A": 0, "B": 1}), ("C", {"A": 1, "B": 0})],
}
TIMING = {"tt": "res_typ", "ss_hot": "res_wcs"}
FANOUTS = (1, 4)
EDGE_PS = 50
RISE_NS = 0.5
FALL_NS = 3.0
STOP_NS = 5.5


def chain(function, pin, side, tag, fanout):
    """Driver, device under test and fanout copies, each load driving one more copy."""
    lines = []
    names = {"driver": f"x{tag}_drv", "dut": f"x{tag}_dut"}

    def cell(instance, source):
        values = dict(side, **{pin: 0})
        nodes = connect(function, values, instance, driven=(pin,))
        wired = []
        for port, node in zip(function.ports, nodes):
            if port == pin:
                node = source[0]
            elif port == pin + "_N":
                node = source[1]
            wired.append(node)
        lines.append(f"{instance} {' '.join(wired)} {function.subckt}")
        true, complement = (f"{instance}_{port.lower()}" for port in function.outputs)
        return true, complement

    driver = cell(names["driver"], (f"{tag}_in", f"{tag}_in_n"))
    dut = cell(names["dut"], driver)
    for index in range(fanout):
        load = cell(f"x{tag}_load{index}", dut)
        cell(f"x{tag}_end{index}", load)
    return lines, driver, dut


def deck(candidate, functions, files, name, corner, fanout, arcs=None):
    resistors = TIMING[corner]
    model_lines, vdd = simulate.header(corner, resistors)
    function = functions[name]
    low = vdd - candidate.swing
    lines = [f"* body delay {candidate.name} {name} {corner} fanout {fanout}"] + model_lines
    lines += [f".include {path.resolve()}" for path in files]
    lines += [f"VDD vdd 0 {vdd}", "VSS vss 0 0", f"VHI hi 0 {vdd}", f"VLO lo 0 {vdd - 0.25:.4f}",
              f"XREP vdd rep vbn_ref vss replica_{candidate.name}",
              f"VREF ref 0 {low:.4f}",
              f"BAMP vbn_amp 0 v = {vdd / 2} + {vdd / 2} * tanh(1000 * (v(rep) - v(ref)))",
              "RBN vbn_amp vbn_ref 1k", "CBN vbn_ref 0 1u", "VERR vbn vbn_ref 0",
              f".nodeset v(vbn_ref)=0.55 v(rep)={low:.4f}"]
    control = [".control", f"tran 2p {STOP_NS}n"]
    plan = []
    for index, (pin, side) in enumerate(ARCS[name]):
        if arcs is not None and index not in arcs:
            continue
        tag = f"a{index}"
        more, driver, dut = chain(function, pin, side, tag, fanout)
        lines += more
        edge = f"{RISE_NS}n {EDGE_PS}p {EDGE_PS}p {FALL_NS - RISE_NS - EDGE_PS / 1000:.3f}n 10n"
        lines.append(f"V{tag}_in {tag}_in 0 pulse({low:.4f} {vdd} {edge})")
        lines.append(f"V{tag}_in_n {tag}_in_n 0 pulse({vdd} {low:.4f} {edge})")
        control.append(f"let {tag}_din = v({driver[0]}) - v({driver[1]})")
        control.append(f"let {tag}_dout = v({dut[0]}) - v({dut[1]})")
        for edge_index in (1, 2):
            control.append(f"meas tran {tag}_in{edge_index} when {tag}_din=0 cross={edge_index}")
            control.append(f"meas tran {tag}_out{edge_index} when {tag}_dout=0 cross={edge_index}")
            # Second reading: the true output alone at the middle of the regulated swing
            control.append(f"meas tran {tag}_single{edge_index} when v({dut[0]})={vdd - candidate.swing / 2:.4f} "
                           f"cross={edge_index}")
        control.append(f"meas tran {tag}_level0 find {tag}_dout at={RISE_NS}n")
        plan.append((tag, pin, side))
    control.append('echo "DONE"')
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", plan


def arcs_from(figures, plan):
    arcs = []
    for tag, pin, side in plan:
        for edge_index in (1, 2):
            keys = [f"{tag}_in{edge_index}", f"{tag}_out{edge_index}", f"{tag}_single{edge_index}"]
            missing = [key for key in keys if key not in figures]
            if missing:
                raise SweepError(f"measures {missing} failed")
            start, end, single = (figures[key] for key in keys)
            if end <= start:
                raise SweepError(f"{tag}: output edge {edge_index} at {end:.4g} s comes before its input")
            # The first edge raises the input; the start level says which way the output goes
            before = figures[f"{tag}_level0"]
            rising = (before < 0) == (edge_index == 1)
            arcs.append({"pin": pin, "side": side, "output": "rise" if rising else "fall",
                         "delay_ps": (end - start) * 1e12, "single_gap_ps": (single - end) * 1e12})
    return arcs


def slowest(arcs):
    if not arcs:
        raise SweepError("no arcs")
    return max(arcs, key=lambda arc: arc["delay_ps"])


def one(job):
    candidate, functions, files, name, corner, fanout, arc, out = job
    text, plan = deck(candidate, functions, files, name, corner, fanout, [arc])
    short = name.replace("tessera_", "").replace("_1", "")
    tag = f"{candidate.name}_{short}_{corner}_fo{fanout}_a{arc}"
    output = simulate.run(text, Path(out) / tag, "delay", expect=("DONE",))
    arcs = arcs_from(simulate.figures(output), plan)
    worst = slowest(arcs)
    print(f"delay: {tag:36s} worst {worst['delay_ps']:6.1f} ps ({worst['pin']} {worst['side']} {worst['output']})",
          flush=True)
    return {"candidate": candidate.name, "function": name, "corner": corner, "fanout": fanout, "arcs": arcs}


def collect(results):
    """Join the arcs of each cell, corner and fanout, and keep the slowest."""
    joined = {}
    for result in results:
        key = (result["candidate"], result["function"], result["corner"], result["fanout"])
        joined.setdefault(key, {"candidate": key[0], "function": key[1], "corner": key[2], "fanout": key[3],
                                "arcs": []})["arcs"] += result["arcs"]
    for row in joined.values():
        expected = 2 * len(ARCS[row["function"]])
        if len(row["arcs"]) != expected:
            raise SweepError(f"{row['candidate']} {row['function']} {row['corner']} fanout {row['fanout']}: "
                             f"{len(row['arcs'])} edges, not {expected}")
        row["worst"] = slowest(row["arcs"])
        row["worst_ps"] = row["worst"]["delay_ps"]
    return list(joined.values())


def guarded(job):
    # Keep the other runs going, and fail the whole sweep at the end
    try:
        return one(job)
    except (SweepError, simulate.SimulationError, OSError) as error:
        print(f"delay: FAILED {error}", flush=True)
        return {"error": str(error)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.body.delay")
    parser.add_argument("--candidates", nargs="+", default=list(cands.CANDIDATES), choices=list(cands.CANDIDATES))
    parser.add_argument("--functions", nargs="+", default=list(ARCS), choices=list(ARCS))
    parser.add_argument("--corners", nargs="+", default=list(TIMING), choices=list(TIMING))
    parser.add_argument("--fanouts", nargs="+", type=int, default=list(FANOUTS))
    parser.add_argument("--extracted", default="build/study/extracted_drawn")
    parser.add_argument("--out", default="build/study/delay")
    args = parser.parse_args(argv)

    out = Path(args.out)
    jobs = []
    for candidate_name in args.candidates:
        candidate = cands.CANDIDATES[candidate_name]
        functions, files = cands.build(candidate, args.extracted, out / "netlists" / candidate_name)
        for name in args.functions:
            for corner in args.corners:
                for fanout in args.fanouts:
                    if fanout < 1:
                        raise SweepError(f"fanout {fanout} is not a count of loads")
                    for arc in range(len(ARCS[name])):
                        jobs.append((candidate, functions, files, name, corner, fanout, arc, out))
    print(f"delay: {len(jobs)} runs, {PARALLEL} at a time", flush=True)
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(guarded, jobs))
    failed = [result["error"] for result in results if "error" in result]
    for error in failed:
        print(f"delay: FAILED {error}")
    if failed:
        return 1
    rows = collect(results)
    path = out / "results.json"
    path.write_text(json.dumps(rows, indent=1))
    for row in rows:
        worst = row["worst"]
        print(f"delay: {row['candidate']:7s} {row['function']:15s} {row['corner']:6s} FO{row['fanout']} "
              f"{row['worst_ps']:6.1f} ps ({worst['pin']} {worst['side']} {worst['output']})")
    print(f"delay: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
