# Kit resistances for the strip study

import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

from study.body.rail import styled_lines

KIT = "ihp-sg13g2"
ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
RESISTOR_CORNERS = "libs.tech/ngspice/models/cornerRES.lib"
RESISTOR_MODELS = "libs.tech/ngspice/models/resistors_mod.lib"
EXTRACT = "libs.tech/magic/ihp-sg13g2-extract.tech"

# The rsil temperature coefficients are referred to the simulator's nominal temperature
NOMINAL_TEMPERATURE = 27.0


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Sheets:
    """Salicided sheet resistances (ohm per square) and the Activ contact (ohm per cut)."""
    name: str
    activ: float
    poly: float
    contact: float
    tc1: float
    tc2: float

    # Scale both salicided sheets, but not the contact, for which the kit gives no coefficient
    def at(self, temperature):
        delta = temperature - NOMINAL_TEMPERATURE
        factor = 1 + self.tc1 * delta + self.tc2 * delta ** 2
        return replace(self, activ=self.activ * factor, poly=self.poly * factor)


def kit_root(kit=KIT):
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


def itf_values(path):
    """Activ and GatPoly sheets and the two contact resistances of the typical ITF stack."""
    text = read(path)
    found = {}
    for kind, name, key in (("CONDUCTOR", "Activ", "RPSQ"), ("CONDUCTOR", "GatPoly", "RPSQ"),
                            ("VIA", "ContIntActiv", "RPV"), ("VIA", "Cont", "RPV")):
        match = re.search(rf"^\s*{kind}\s+{name}\s*\{{[^}}]*\b{key}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        if not match:
            raise KitError(f"{path}: no {key} for {name}")
        found[name] = positive(match.group(1), f"{path}: {name} {key}")
    return {"activ": found["Activ"], "poly": found["GatPoly"], "contact": found["ContIntActiv"],
            "poly_contact": found["Cont"]}


def rsil_sheets(path):
    """rsh_rsil of each resistor corner library."""
    text = read(path)
    sheets = {}
    for name, body in re.findall(r"^\.LIB\s+(\w+)\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        match = re.search(r"\.param\s+rsh_rsil\s*=\s*([0-9.eE+-]+)", body)
        if match:
            sheets[name] = positive(match.group(1), f"{path}: rsh_rsil of {name}")
    for corner in ("res_typ", "res_wcs"):
        if corner not in sheets:
            raise KitError(f"{path}: no rsh_rsil in {corner}")
    return sheets


def rsil_coefficients(path):
    """First and second temperature coefficients of the rsil model (per K, per K squared)."""
    text = read(path)
    match = re.search(r"^\.model\s+rmod_rsil\b(.*?)(?=^\.model|^\.subckt|^\.ends|\Z)", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise KitError(f"{path}: no rmod_rsil model")
    coefficients = {}
    for key in ("tc1", "tc2"):
        found = re.search(rf"^\+\s*{key}\s*=\s*([0-9.eE+-]+)", match.group(1), re.MULTILINE)
        if not found:
            raise KitError(f"{path}: rmod_rsil has no {key}")
        coefficients[key] = float(found.group(1))
    return coefficients["tc1"], coefficients["tc2"]


def contact_corners(path):
    """Activ contact resistance (ohm per cut) of the typical and high extraction styles."""
    text = read(path)
    corners = {}
    for current, stripped in styled_lines(text):
        match = re.match(r"contact\s+alldiffcont\s+(\S+)", stripped)
        if match:
            corners[current] = positive(match.group(1), f"{path}: alldiffcont") / 1000
    for corner in ("typical", "high"):
        if corner not in corners:
            raise KitError(f"{path}: no {corner} alldiffcont resistance")
    return corners


def positive(text, where):
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{where} is not a number: {text!r}") from None
    if not value > 0:
        raise KitError(f"{where} is not positive: {text!r}")
    return value


def resistance_sets(kit=KIT):
    """The three resistance sets of the study, keyed by name."""
    root = kit_root(kit)
    itf = itf_values(root / ITF)
    rsil = rsil_sheets(root / RESISTOR_CORNERS)
    tc1, tc2 = rsil_coefficients(root / RESISTOR_MODELS)
    contacts = contact_corners(root / EXTRACT)

    # Take the salicided poly figure for the Activ strips too, because the kit gives no measured value for them
    return {
        "typical": Sheets("typical", rsil["res_typ"], rsil["res_typ"], contacts["typical"], tc1, tc2),
        "high": Sheets("high", rsil["res_wcs"], rsil["res_wcs"], contacts["high"], tc1, tc2),
        "itf": Sheets("itf", itf["activ"], itf["poly"], itf["contact"], tc1, tc2),
    }
