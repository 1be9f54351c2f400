# ngspice runs for the bias study

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from study.body.simulate import FAILURES, FIGURE, SimulationError, figures, prepare, run, seeded

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = "ihp-sg13g2"
MODELS = PDK_ROOT / KIT / "libs.tech" / "ngspice" / "models"
RUNS = ROOT / "build" / "bias" / "study"
PARALLEL = 3

PROCESSES = {"tt": 1.2, "ss": 1.08}
RESISTORS = ("typ", "wcs", "bcs")
TEMPERATURES = (-40, 25, 125)
SUPPLIES = (1.08, 1.2)

# The sign-off corners, as process, resistor corner and supply
SIGNOFF = {"tt": ("tt", "typ", 1.2), "ss": ("ss", "wcs", 1.08),
           "tt_rlow": ("tt", "bcs", 1.2), "ss_rlow": ("ss", "bcs", 1.08)}


def cells(*names):
    """Schematics as ngspice reads them: every MOS line becomes a subcircuit call, as sign-off does."""
    text = []
    for name in names:
        path = ROOT / "cdl" / f"{name}.cdl"
        if not path.exists():
            raise SimulationError(f"no schematic {path}")
        for line in path.read_text().splitlines():
            text.append("X" + line if line[:1] in "Mm" else line)
    return "\n".join(text) + "\n"


def header(process, resistors, temp, mismatch=False):
    if process not in PROCESSES:
        raise SimulationError(f"unknown process corner {process!r}")
    if resistors not in RESISTORS:
        raise SimulationError(f"unknown resistor corner {resistors!r}")
    suffix = "_mismatch" if mismatch else ""
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
            f".lib {MODELS}/cornerRES.lib res_{resistors}{suffix}",
            f".temp {temp}"]


def parallel(function, jobs):
    with ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(lambda job: function(*job), jobs))
