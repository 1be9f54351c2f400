# Phase margin with the loop opened inside an edited copy of the cell

import argparse
import importlib.util
import re
import sys

from study.bias import dynamics, simulate

spec = importlib.util.spec_from_file_location("bias", simulate.ROOT / "benches" / "bias.py")
bias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias)

TAIL = re.compile(r"^(XMRTAIL rt )VBN( rts .*)$", re.MULTILINE)

# The replica tail takes its gate from its own node, joined to VBN by a large
# inductor for the operating point and driven through a large capacitor for ac.
# The cells and the decoupling stay on VBN, where the amplifier drives them.
OPEN_LOOP = """
.subckt bias_open VBN VDD VSS in
xcell VBN VDD VSS gate tessera_bias_1_open
lbreak VBN gate 1g
cbreak gate in 1
.ends
"""


def opened_cell():
    text = simulate.cells("tessera_bias_1")
    text, count = TAIL.subn(r"\1gate\2", text)
    if count != 1:
        raise simulate.SimulationError("no single replica tail with its gate on VBN in the schematic")
    return text.replace(".SUBCKT tessera_bias_1 VBN VDD VSS", ".SUBCKT tessera_bias_1_open VBN VDD VSS gate")


def deck(process, resistors, temp, cells):
    return "\n".join([
        f"* bias loop opened at the replica gate, {cells} cells",
        *simulate.header(process, resistors, temp),
        opened_cell(), simulate.cells("tessera_buf_1"), OPEN_LOOP,
        f"vdd vdd 0 {simulate.PROCESSES[process]}",
        "vin in 0 dc 0 ac 1",
        "xopen vbn vdd 0 in bias_open",
        f"cnear vbn 0 {cells * 4e-15 / 2:g}",
        f"rwire vbn far {cells * 2:g}",
        f"cfar far 0 {cells * 4e-15 / 2:g}",
        f"xload vdd 0 y yn far vdd 0 tessera_buf_1 m={cells}",
        ".control", "set num_threads=1", "ac dec 20 1k 10g",
        "let loop = -v(vbn)/v(xopen.gate)",
        "let loop_db = db(loop)", "let loop_phase = 180/pi*cph(loop)",
        f"wrdata {bias.LOOP_FILE} loop_db loop_phase", 'echo "loop done"', ".endc", ".end"]) + "\n"


def margin(process, resistors, temp, cells):
    folder = simulate.RUNS / "loop_check" / f"{process}_{resistors}_{temp}_{cells}"
    simulate.run(deck(process, resistors, temp, cells), folder, expect=("loop done",))
    return bias.phase_margin_deg(bias.table(folder / bias.LOOP_FILE, 4))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.bias.loop_check")
    parser.add_argument("--corner", default="tt", choices=sorted(simulate.PROCESSES))
    parser.add_argument("--temp", type=int, default=25)
    args = parser.parse_args(argv)
    rows = ["| Cells | Opened at the replica gate (deg) | Bench, two cut copies (deg) |", "|---|---|---|"]
    for cells in dynamics.LOADS:
        print(f"loop_check: {args.corner} {args.temp} C, {cells} cells", flush=True)
        opened = margin(args.corner, "typ", args.temp, cells)
        bench = dynamics.corner(args.corner, "typ", args.temp, cells)["phase_margin_deg"]
        rows.append(f"| {cells} | {opened:.1f} | {bench:.1f} |")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
