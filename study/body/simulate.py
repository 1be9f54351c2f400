# ngspice runs for the body study

import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = "ihp-sg13g2"
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 25},
    "ss_hot": {"process": "ss", "vdd": 1.08, "temp": 125},
    "ss_cold": {"process": "ss", "vdd": 1.08, "temp": -40},
    "tt_hot": {"process": "tt", "vdd": 1.2, "temp": 125},
}
RESISTOR_CORNERS = ("res_typ", "res_wcs", "res_bcs")
# A singular matrix or a gmin stepping that another stepping gets past is only a warning, so it is not listed
FAILURES = re.compile(r"^(error|.*\berror\b:)|simulation\(s\) aborted|timestep too small"
                      r"|no such vector|could not find|unknown (model|subckt)|iteration limit reached"
                      r"|^\s*meas\b.*failed|op failed",
                      re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def header(corner, resistors, mismatch=False, kit=KIT):
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}")
    if resistors not in RESISTOR_CORNERS:
        raise SimulationError(f"unknown resistor corner {resistors!r}")
    if kit != KIT:
        raise SimulationError(f"kit {kit!r} is not {KIT}")
    spec = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    return [f".lib cornerMOSlv.lib mos_{spec['process']}{suffix}",
            f".lib cornerRES.lib {resistors}{suffix}",
            f".temp {spec['temp']}"], spec["vdd"]


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = PDK_ROOT / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.exists():
        raise SimulationError(f"no kit .spiceinit at {source}")
    text = source.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)
    return folder


def seeded(deck, seed):
    """Put the seed of the mismatch draws under the title line of the deck."""
    lines = deck.splitlines()
    if not lines or lines[0].startswith("."):
        raise SimulationError("a deck must begin with its title line")
    return "\n".join([lines[0], f".option seed={int(seed)}", *lines[1:]]) + "\n"


def run(deck, folder, name="deck", seed=None, expect=()):
    """Run one deck in batch mode; return its output, failing on any ngspice error or missing line."""
    folder = prepare(folder)

    # Seed the deck itself, because ngspice 45 ignores set rndseed in .spiceinit
    if seed is not None:
        deck = seeded(deck, seed)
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
