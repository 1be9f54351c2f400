# Steering, droop and headroom sweep of the body candidates

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from study.body import candidates as cands
from study.body import simulate

LEAST_INPUT_SWING = 0.25
LIMITS = {"swing": (">=", 0.25), "droop": ("<=", 0.05), "margin": (">=", 0.10)}
ERRORS_MV = (-10, 0, 10)
# Amplifier gain, bounded to the rails so that op cannot settle on a negative VBN
GAIN = 1e3
PARALLEL = 3
# Latch sequence (ns): write with GATE high, set GATE, then move D; every figure is read at the end
WRITE_NS = 2
MOVE_NS = 4
EDGE_NS = 0.05
SETTLE_NS = 20
STEP_NS = 0.2


class SweepError(RuntimeError):
    pass


def instance_name(function, values):
    short = function.name.replace("tessera_", "").replace("_1", "")
    return "x" + short + "_" + "".join(f"{key.lower()}{value}" for key, value in values.items())


def connect(function, values, instance, driven=()):
    nodes = []
    for port in function.ports:
        true = port[:-2] if port.endswith("_N") else port
        if port in ("VBN", "VDD", "VSS"):
            nodes.append({"VBN": "vbn", "VDD": "vdd", "VSS": "vss"}[port])
        elif true in driven:
            nodes.append(f"{instance}_{port.lower()}")
        elif true in function.inputs:
            high = values[true] == (0 if port.endswith("_N") else 1)
            nodes.append("hi" if high else "lo")
        elif port in function.outputs:
            nodes.append(f"{instance}_{port.lower()}")
        else:
            raise SweepError(f"{function.name}: port {port} is neither an input, an output nor a supply")
    return nodes


def step(name, node, before, after, at, vdd):
    low = vdd - LEAST_INPUT_SWING
    first, second = (vdd if before else low), (vdd if after else low)
    return f"{name} {node} 0 pwl(0 {first:.4f} {at}n {first:.4f} {at + EDGE_NS}n {second:.4f})"


def latch_sources(function, values, instance, vdd):
    """Write the start state with GATE high, then set GATE and move D against the state."""
    start = values[function.state]
    lines = []
    for port, polarity in (("GATE", 1), ("GATE_N", 0), ("D", 1), ("D_N", 0)):
        node = f"{instance}_{port.lower()}"
        if port.startswith("GATE"):
            before, after, at = 1, values["GATE"], WRITE_NS
        else:
            before, after, at = start, values["D"], MOVE_NS
        if not polarity:
            before, after = 1 - before, 1 - after
        lines.append(step(f"V{instance}_{port.lower()}", node, before, after, at, vdd))
    return lines


def deck(candidate, functions, files, corner, resistors, error_mv, mismatch=False, sequential=False,
         settle_ns=SETTLE_NS):
    """Operating point of the combinational cells, or the transient of the latch vectors."""
    model_lines, vdd = simulate.header(corner, resistors, mismatch)
    lines = [f"* body steering {candidate.name} {corner} {resistors} {error_mv:+d} mV"] + model_lines
    lines += [f".include {path.resolve()}" for path in files]
    lines += [f"VDD vdd 0 {vdd}", "VSS vss 0 0", f"VHI hi 0 {vdd}", f"VLO lo 0 {vdd - LEAST_INPUT_SWING:.4f}",
              f"XREP vdd rep vbn_ref vss replica_{candidate.name}",
              f"VREF ref 0 {vdd - candidate.swing:.4f}",
              f"BAMP vbn_amp 0 v = {vdd / 2} + {vdd / 2} * tanh({GAIN:g} * (v(rep) - v(ref)))",
              # The filter holds VBN at its operating point through the transient and keeps the loop stable
              "RBN vbn_amp vbn_ref 1k", "CBN vbn_ref 0 1u",
              f"VERR vbn vbn_ref {error_mv / 1000:.4f}",
              f".nodeset v(vbn_ref)=0.55 v(rep)={vdd - candidate.swing:.4f}"]
    replica = "$&@n.xrep.xt0.nsg13_lv_nmos[ids] $&@n.xrep.xt1.nsg13_lv_nmos[ids]"
    if sequential:
        control = [".control", f"tran {STEP_NS}n {settle_ns}n",
                   f"meas tran v_vbn find v(vbn_ref) at={settle_ns}n", f"meas tran v_rep find v(rep) at={settle_ns}n"]
        report = [f'echo "BIAS $&v_vbn $&v_rep {replica}"']
    else:
        control = [".control", "op"]
        report = [f'echo "BIAS $&v(vbn_ref) $&v(rep) {replica}"']
    plan = []
    for function in functions.values():
        if bool(function.state) != sequential:
            continue
        for values in function.vectors():
            instance = instance_name(function, values)
            driven = ("GATE", "D") if function.state else ()
            nodes = connect(function, values, instance, driven)
            lines.append(f"{instance} {' '.join(nodes)} {function.subckt}")
            high, low = (f"{instance}_{port.lower()}" for port in function.outputs)
            if function.state:
                lines += latch_sources(function, values, instance, vdd)
                start = values[function.state]
                lines.append(f".ic v({high})={vdd if start else vdd - 0.3:.3f} "
                             f"v({low})={vdd - 0.3 if start else vdd:.3f}")
            probes = {"OUT": (high, low)}
            if function.internal:
                net = function.internal[0]
                probes["INNER"] = (f"{instance}.{net}", f"{instance}.{net}_n")
            for kind, (first, second) in probes.items():
                if not sequential:
                    report.append(f'echo "{kind} {instance} $&v({first}) $&v({second})"')
                    continue
                names = []
                for index, node in enumerate((first, second)):
                    name = f"{kind.lower()}{index}_{instance}"
                    control.append(f"meas tran {name} find v({node}) at={settle_ns}n")
                    names.append(name)
                report.append(f'echo "{kind} {instance} $&{names[0]} $&{names[1]}"')
            for tail in function.tails:
                device = f"@n.{instance}.{tail}.nsg13_lv_nmos"
                report.append(f'echo "TAIL {instance} {tail} $&{device}[vds] $&{device}[vdss] $&{device}[ids]"')
            plan.append((instance, function, values))
    control += report + ['echo "DONE"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", plan, vdd


def read_rows(output):
    rows = {"OUT": {}, "TAIL": {}, "INNER": {}, "BIAS": None}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("OUT", "TAIL", "INNER", "BIAS"):
            continue
        try:
            if fields[0] == "BIAS":
                rows["BIAS"] = [float(value) for value in fields[1:]]
                if len(rows["BIAS"]) != 4:
                    raise ValueError
            elif fields[0] == "TAIL":
                rows["TAIL"].setdefault(fields[1], []).append((fields[2], *[float(value) for value in fields[3:6]]))
                if len(fields) != 6:
                    raise ValueError
            else:
                rows[fields[0]][fields[1]] = [float(value) for value in fields[2:4]]
                if len(fields) != 4:
                    raise ValueError
        except ValueError:
            raise SweepError(f"cannot read the line {line!r}") from None
    if rows["BIAS"] is None:
        raise SweepError("no BIAS line in the output")
    return rows


def signed_swing(high, low, expected):
    """Differential swing in the expected sense; negative when the cell gives the wrong value."""
    return high - low if expected else low - high


def evaluate(plan, rows, vdd):
    records = []
    for instance, function, values in plan:
        if instance not in rows["OUT"]:
            raise SweepError(f"no output line for {instance}")
        tails = rows["TAIL"].get(instance, [])
        if len(tails) != len(function.tails):
            raise SweepError(f"{instance}: {len(tails)} tail lines, not {len(function.tails)}")
        high, low = rows["OUT"][instance]
        expected = function.expected(values)
        stages = {}
        for tail, _, _, ids in tails:
            stage = tail.rpartition(".")[0]
            stages[stage] = stages.get(stage, 0.0) + ids
        record = {
            "function": function.name, "vector": values, "expected": expected,
            "swing": signed_swing(high, low, expected), "droop": vdd - max(high, low),
            "margin": min(vds - vdss for _, vds, vdss, _ in tails),
            "current": max(stages.values()), "current_least": min(stages.values()),
        }
        if function.internal:
            if instance not in rows["INNER"]:
                raise SweepError(f"no inner line for {instance}")
            inner_high, inner_low = rows["INNER"][instance]
            record["inner"] = signed_swing(inner_high, inner_low, cands.truth_of(function.internal[1], values))
        records.append(record)
    return records


def worst(records, key, lowest=True):
    if not records:
        raise SweepError(f"no records to pick the worst {key} from")
    pick = min if lowest else max
    return pick(records, key=lambda record: record[key])


def judge(summary):
    misses = []
    for key, (sense, limit) in LIMITS.items():
        value = summary[key]
        ok = value >= limit if sense == ">=" else value <= limit
        if not ok:
            misses.append(key)
    return misses


def summarize(records, bias, vdd):
    low = worst(records, "swing")
    summary = {
        "swing": low["swing"], "swing_at": f"{low['function']} {low['vector']}",
        "droop": worst(records, "droop", lowest=False)["droop"],
        "margin": worst(records, "margin")["margin"],
        "current_most": worst(records, "current", lowest=False)["current"],
        "current_least": worst(records, "current_least")["current_least"],
        "vbn": bias[0], "replica_swing": vdd - bias[1], "replica_current": bias[2] + bias[3],
    }
    inner = [record for record in records if "inner" in record]
    if inner:
        summary["inner"] = worst(inner, "inner")["inner"]
    summary["misses"] = judge(summary)
    return summary


def one(job):
    candidate, functions, files, corner, resistors, error_mv, folder, seed, settle_ns = job
    tag = f"{candidate.name}_{corner}_{resistors}_{error_mv:+d}" + (f"_s{seed}" if seed is not None else "")
    records, biases = [], []
    for sequential, name in ((False, "steering"), (True, "latch")):
        text, plan, vdd = deck(candidate, functions, files, corner, resistors, error_mv, seed is not None, sequential,
                               settle_ns)
        output = simulate.run(text, Path(folder) / tag, name, seed=seed, expect=("DONE",))
        rows = read_rows(output)
        records += evaluate(plan, rows, vdd)
        biases.append(rows["BIAS"])
    # Both decks regulate the same replica, so their VBN must agree to within the solver tolerance
    if abs(biases[0][0] - biases[1][0]) > 1e-3 and seed is None:
        raise SweepError(f"{tag}: VBN {biases[0][0]:.5f} V in the operating point, {biases[1][0]:.5f} V in the transient")
    summary = summarize(records, biases[0], vdd)
    print(f"sweep: {tag:40s} swing {summary['swing']:.4f} droop {summary['droop']:.4f} "
          f"margin {summary['margin']:.4f} {' '.join(summary['misses']) or 'ok'}", flush=True)
    return {"candidate": candidate.name, "corner": corner, "resistors": resistors, "error_mv": error_mv,
            "seed": seed, "summary": summary, "records": records}


def guarded(job):
    # Keep the other runs going, and fail the whole sweep at the end
    try:
        return one(job)
    except (SweepError, simulate.SimulationError, OSError) as error:
        print(f"sweep: FAILED {error}", flush=True)
        return {"error": str(error)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.body.sweep")
    parser.add_argument("--candidates", nargs="+", default=list(cands.CANDIDATES), choices=list(cands.CANDIDATES))
    parser.add_argument("--corners", nargs="+", default=list(simulate.CORNERS), choices=list(simulate.CORNERS))
    parser.add_argument("--resistors", nargs="+", default=list(simulate.RESISTOR_CORNERS),
                        choices=list(simulate.RESISTOR_CORNERS))
    parser.add_argument("--errors", nargs="+", type=int, default=list(ERRORS_MV), help="bias errors in mV")
    parser.add_argument("--seeds", nargs="*", type=int, default=None, help="mismatch seeds (mismatch libraries)")
    parser.add_argument("--extracted", default="build/study/extracted_drawn")
    parser.add_argument("--settle-ns", type=float, default=SETTLE_NS, help="latch transient length")
    parser.add_argument("--out", default="build/study/sweep")
    args = parser.parse_args(argv)

    out = Path(args.out)
    jobs = []
    for name in args.candidates:
        candidate = cands.CANDIDATES[name]
        functions, files = cands.build(candidate, args.extracted, out / "netlists" / name)
        for corner in args.corners:
            for resistors in args.resistors:
                for error_mv in args.errors:
                    for seed in (args.seeds if args.seeds else [None]):
                        jobs.append((candidate, functions, files, corner, resistors, error_mv, out, seed,
                                     args.settle_ns))
    print(f"sweep: {len(jobs)} runs, {PARALLEL} at a time", flush=True)
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(guarded, jobs))
    path = out / "results.json"
    path.write_text(json.dumps(results, indent=1))
    print(f"sweep: wrote {path}")
    failed = [result["error"] for result in results if "error" in result]
    for error in failed:
        print(f"sweep: FAILED {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
