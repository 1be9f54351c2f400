# Lumped VBN load against separate cells along the wiring

import argparse
import re
import sys

from study.bias import simulate

WIRE_OHM = 2
WIRE_FARAD = 4e-15
SECTIONS = 8
INPUT_SWING = 0.33
SWITCH_NS = 1
WINDOW_NS = 12


def load(cells, separate):
    """The cells as one instance at the far end, or as SECTIONS instances along the wiring."""
    lines = []
    if not separate:
        lines += [f"cnear vbn 0 {cells * WIRE_FARAD / 2:g}", f"rwire vbn tap{SECTIONS} {cells * WIRE_OHM:g}",
                  f"cfar tap{SECTIONS} 0 {cells * WIRE_FARAD / 2:g}",
                  f"xcells a an y yn tap{SECTIONS} vdd 0 tessera_buf_1 m={cells}"]
        return lines
    share = cells // SECTIONS
    previous = "vbn"
    for section in range(1, SECTIONS + 1):
        tap = f"tap{section}"
        lines += [f"cnear{section} {previous} 0 {share * WIRE_FARAD / 2:g}",
                  f"rwire{section} {previous} {tap} {share * WIRE_OHM:g}",
                  f"cfar{section} {tap} 0 {share * WIRE_FARAD / 2:g}",
                  f"xcells{section} a an y{section} yn{section} {tap} vdd 0 tessera_buf_1 m={share}"]
        previous = tap
    return lines


def deck(cells, separate, process="tt", resistors="typ", temp=25):
    end = SWITCH_NS + WINDOW_NS
    taps = " ".join(f"v(tap{section})" for section in range(1, SECTIONS + 1)) if separate else f"v(tap{SECTIONS})"
    return "\n".join([
        f"* {cells} cells, {'separate along the wiring' if separate else 'one instance'}",
        *simulate.header(process, resistors, temp), simulate.cells("tessera_bias_1", "tessera_buf_1"),
        f"vdd vdd 0 {simulate.PROCESSES[process]}",
        "xbias vbn vdd 0 tessera_bias_1",
        f"vselect select 0 dc 0 pulse(0 1 {SWITCH_NS}n 100p 100p 1.9n 4n)",
        f"binput a 0 v=v(vdd)-{INPUT_SWING}*(1-v(select))",
        f"binput_n an 0 v=v(vdd)-{INPUT_SWING}*v(select)",
        *load(cells, separate),
        ".control", "set num_threads=1", "op",
        f'echo "vbn = $&v(tap{SECTIONS})"',
        f"tran 1p {end}n",
        f"let before = v(tap{SECTIONS})[0]",
        f"meas tran high max v(tap{SECTIONS}) from={SWITCH_NS}n to={end}n",
        f"meas tran low min v(tap{SECTIONS}) from={SWITCH_NS}n to={end}n",
        'echo "before = $&before"',
        f"wrdata taps.txt {taps}",
        ".endc", ".end"]) + "\n"


def case(cells, separate):
    tag = f"{cells}_{'separate' if separate else 'lumped'}"
    print(f"lumped: {tag}", flush=True)
    output = simulate.run(deck(cells, separate), simulate.RUNS / "lumped" / tag, expect=("before",))
    found = simulate.figures(output)
    found.update({name: float(value) for name, value in re.findall(r"^(high|low)\s*=\s*(\S+)", output, re.M)})
    if not {"high", "low", "before"} <= set(found):
        raise simulate.SimulationError(f"{tag}: no measure of the ripple")
    ripple = 1e3 * max(found["high"] - found["before"], found["before"] - found["low"])
    return cells, separate, found["vbn"], ripple


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.bias.lumped")
    parser.parse_args(argv)
    results = simulate.parallel(case, [(8, False), (8, True), (256, False), (256, True)])
    rows = ["| Cells | Load | VBN at the far end (V) | Ripple at the far end (mV) |", "|---|---|---|---|"]
    for cells, separate, vbn, ripple in results:
        load_text = f"{SECTIONS} instances along the wiring" if separate else "one instance at the far end"
        rows.append(f"| {cells} | {load_text} | {vbn:.4f} | {ripple:.2f} |")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
