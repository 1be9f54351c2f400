# Hand comparisons of the body study figures

import argparse
import json
import math
import sys
from pathlib import Path

from study.body import candidates as cands
from study.body import netedit, simulate
from study.body.sweep import SweepError

# rppd sheet and head resistance of the kit model at res_typ, and the loads' segments
RPPD_SHEET = 260.0
RPPD_WIDTH_OFFSET = 0.006
RPPD_HEAD = 35e-6
TOLERANCE = {"load": 0.03, "kcl": 0.02, "vds": 0.002, "vdsat": (0.5, 1.5), "delay": (0.6, 1.5)}


class CheckError(RuntimeError):
    pass


def load_by_hand(width_um=0.5, length_um=4.6, segments=3):
    body = RPPD_SHEET * length_um / (width_um + RPPD_WIDTH_OFFSET)
    heads = 2 * RPPD_HEAD / (width_um * 1e-6)
    return segments * (body + heads)


def ratio_within(name, measured, reference, low, high):
    if reference == 0:
        raise CheckError(f"{name}: reference is zero")
    ratio = measured / reference
    verdict = "ok" if low <= ratio <= high else "MISS"
    print(f"check: {name:44s} {measured:12.5g} against {reference:12.5g}  ratio {ratio:6.3f}  {verdict}", flush=True)
    return verdict == "ok"


def operating_deck(candidate, files, subckt, tails):
    model_lines, vdd = simulate.header("tt", "res_typ")
    lines = ["* hand comparison operating point"] + model_lines
    lines += [f".include {Path(path).resolve()}" for path in files]
    lines += [f"VDD vdd 0 {vdd}", "VSS vss 0 0", f"VHI hi 0 {vdd}", f"VLO lo 0 {vdd - 0.25:.4f}",
              f"XREP vdd rep vbn vss replica_{candidate.name}", f"VREF ref 0 {vdd - candidate.swing:.4f}",
              f"BAMP vbn 0 v = {vdd / 2} + {vdd / 2} * tanh(1000 * (v(rep) - v(ref)))",
              f".nodeset v(vbn)=0.55 v(rep)={vdd - candidate.swing:.4f}",
              f"XDUT hi lo y y_n vbn vdd vss {subckt}",
              "XLOAD y y_n z z_n vbn vdd vss " + subckt,
              "ISENSE vdd y dc 0 ac 1"]
    device = f"@n.xdut.{tails[0]}.nsg13_lv_nmos"
    replica = "@n.xrep.xt0.nsg13_lv_nmos[ids]"
    control = [".control", "op",
               f'echo "OP $&v(y) $&v(y_n) $&v(xdut.t) {" ".join(f"$&@n.xdut.{tail}.nsg13_lv_nmos[ids]" for tail in tails)}"',
               f'echo "TAIL $&{device}[vds] $&{device}[vdss] $&{device}[vgs] $&{device}[vth]"',
               f'echo "REPLICA $&{replica} $&v(rep)"',
               "ac dec 50 1e6 1e11",
               "let zmag = abs(v(y))",
               "let zlow = zmag[0]",
               "meas ac corner when zmag=zlow/sqrt(2) fall=1",
               "print zlow",
               'echo "DONE"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n", vdd


def read_line(output, mark, count):
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == mark:
            if len(fields) != count + 1:
                raise CheckError(f"cannot read {line!r}")
            return [float(value) for value in fields[1:]]
    raise CheckError(f"no {mark} line")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.body.check")
    parser.add_argument("--candidate", default="drawn", choices=list(cands.CANDIDATES))
    parser.add_argument("--extracted", default="build/study/extracted_drawn")
    parser.add_argument("--delays", default="build/study/delay/results.json")
    parser.add_argument("--out", default="build/study/check")
    args = parser.parse_args(argv)

    candidate = cands.CANDIDATES[args.candidate]
    if candidate.levels != 3:
        raise CheckError("the hand comparison uses a three-level candidate")
    folder = Path(args.out)
    functions, files = cands.build(candidate, args.extracted, folder / "netlists")
    buf = functions["tessera_buf_1"]
    text, vdd = operating_deck(candidate, files, buf.subckt, buf.tails)
    output = simulate.run(text, folder, "check", expect=("DONE",))
    figures = simulate.figures(output)
    high, low, tail_node, *currents = read_line(output, "OP", 3 + len(buf.tails))
    vds, vdsat, vgs, vth = read_line(output, "TAIL", 4)
    replica_current, replica_out = read_line(output, "REPLICA", 2)
    replica_current *= cands.TAIL_FINGERS
    results = []

    # Load: regulated swing over replica current against the sheet resistance
    load = load_by_hand()
    results.append(ratio_within("load resistance (swing / replica current)", (vdd - replica_out) / replica_current,
                                load, 1 - TOLERANCE["load"], 1 + TOLERANCE["load"]))

    # Output currents add up to the tail current
    tail = sum(currents)
    measured = (vdd - high) / load + (vdd - low) / load
    results.append(ratio_within("load currents (droop and low level) / tail", measured, tail,
                                1 - TOLERANCE["kcl"] - TOLERANCE["load"], 1 + TOLERANCE["kcl"] + TOLERANCE["load"]))

    # Tail drain-source voltage from the node, saturation voltage against the gate overdrive
    results.append(ratio_within("tail vds against v(t)", vds, tail_node, 1 - TOLERANCE["vds"], 1 + TOLERANCE["vds"]))
    results.append(ratio_within("tail vdsat against vgs - vth", vdsat, vgs - vth, *TOLERANCE["vdsat"]))

    # Delay against 0.69 R C, with C from the output's own pole
    if "corner" not in figures or "zlow" not in figures:
        raise CheckError("the ac measure failed")
    capacitance = 1 / (2 * math.pi * figures["zlow"] * figures["corner"])
    hand_ps = 0.69 * load * capacitance * 1e12
    print(f"check: output node {capacitance * 1e15:.1f} fF at a fanout of one, {figures['zlow']:.0f} ohm")
    path = Path(args.delays)
    try:
        delays = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    match = [row for row in delays if row.get("candidate") == candidate.name and row.get("function") == buf.name
             and row.get("corner") == "tt" and row.get("fanout") == 1]
    if len(match) != 1:
        raise CheckError(f"{path}: no single tt fanout-one delay of {buf.name} for {candidate.name}")
    rows = match[0]["arcs"]
    average = sum(arc["delay_ps"] for arc in rows) / len(rows)
    results.append(ratio_within("buf delay, fanout 1, tt (ps) against 0.69 R C", average, hand_ps,
                                *TOLERANCE["delay"]))
    gap = max(abs(arc["single_gap_ps"]) for arc in rows)
    print(f"check: true output alone crosses its middle within {gap:.1f} ps of the zero crossing")
    if not all(results):
        print("check: FAILED")
        return 1
    print("check: every figure agrees")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, SweepError, simulate.SimulationError, netedit.NetlistError) as error:
        print(f"check: FAILED {error}")
        sys.exit(1)
