# ngspice runs for the bias study

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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

FAILURES = re.compile(r"^(error|.*\berror\b:)|simulation\(s\) aborted|timestep too small"
                      r"|no such vector|could not find|unknown (model|subckt)|iteration limit reached"
                      r"|^\s*meas\b.*failed|op failed",
                      re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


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


def prepare(folder, seed=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = PDK_ROOT / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.exists():
        raise SimulationError(f"no kit .spiceinit at {source}")
    text = source.read_text() + "\nset num_threads=1\n"
    if seed is not None:
        text += f"set rndseed={int(seed)}\n"
    (folder / ".spiceinit").write_text(text)
    return folder


def run(deck, folder, name="deck", seed=None, expect=()):
    """Run one deck in batch mode; return its output, failing on any ngspice error or missing line."""
    folder = prepare(folder, seed)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {result.returncode}")
    failure = FAILURES.search(output)
    if failure:
        line = output[failure.start():].splitlines()[0]
        raise SimulationError(f"{path}: {line.strip()}")
    for mark in expect:
        if mark not in output:
            raise SimulationError(f"{path}: no {mark!r} line in the output")
    return output


def figures(output):
    return {name: float(value) for name, value in FIGURE.findall(output)}


def parallel(function, jobs):
    with ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(lambda job: function(*job), jobs))
