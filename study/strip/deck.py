# End-fed strip decks

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from study.strip import hand, kit
from tessera.tech import load_rules

# Body operating point
TAIL_CURRENT = 40e-6
INPUT_SWING = 0.25
LOAD = 7.5e3
OUTPUT_LOAD = 10e-15
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 25},
    "ss": {"process": "ss", "vdd": 1.08, "temp": 125},
}

# Input steps (s): both inputs ramp together, so the input crossing is at mid-ramp
RAMP = 20e-12
FIRST_STEP = 1.0e-9
SECOND_STEP = 2.5e-9
STOP = 4.0e-9
TIME_STEP = 1e-12
# The settled levels are read just before each step
SETTLE_MARGIN = 50e-12

DEFAULT_SLICES = 24

# ngspice replaces a zero resistor by 1e-12 ohm, which leaves the operating point singular,
# so every resistor is written at 1 mohm at least (40 nV at the tail current)
LEAST_RESISTANCE = 1e-3


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Geometry:
    """One top-level device and its strips (um). The drain is the inner strip."""
    width: float = 6.0
    length: float = 0.13
    contacted: float = 1.5
    drain_strip: float = 0.38
    source_strip: float = 0.34
    contact: float = 0.16
    contact_pitch: float = 0.34

    @classmethod
    def from_rules(cls, rules=None, contacted=1.5):
        rules = (rules or load_rules()).rules
        return cls(contacted=contacted, drain_strip=round(rules["Cnt_a"] + 2 * rules["Cnt_f"], 6),
                   source_strip=round(rules["Cnt_c"] + rules["Cnt_a"] + rules["Cnt_f"], 6),
                   contact=rules["Cnt_a"], contact_pitch=round(rules["Cnt_a"] + rules["Cnt_b"], 6))

    # Count the contacts at the least pitch along a span
    def contacts(self, span):
        if span < self.contact:
            raise DeckError(f"no contact fits in {span} um")
        return math.floor(round((span - self.contact) / self.contact_pitch, 6)) + 1


@dataclass(frozen=True)
class Ladder:
    """Resistor values (ohm) of one sliced device."""
    slices: int
    contacted_slices: int
    drain_strip: float
    source_strip: float
    poly: float
    gate_feed: float
    drain_contact: float
    source_contact: float


def slice_counts(geometry, slices, contacted):
    if slices < 1 or int(slices) != slices:
        raise DeckError(f"slice count must be a positive integer, not {slices!r}")
    covered = contacted / geometry.width * slices
    if abs(covered - round(covered)) > 1e-9 or round(covered) < 1:
        raise DeckError(f"{slices} slices do not put a slice edge at {contacted} um")
    return int(round(covered))


def ladder(geometry, sheets, slices, contacted=None):
    """Ladder of a device contacted over its first `contacted` um and gated from the far end."""
    contacted = geometry.contacted if contacted is None else contacted
    covered = slice_counts(geometry, slices, contacted)
    pitch = geometry.width / slices
    contact = sheets.contact / geometry.contacts(contacted) * covered
    return Ladder(slices=slices, contacted_slices=covered,
                  drain_strip=sheets.activ * pitch / geometry.drain_strip,
                  source_strip=sheets.activ * pitch / geometry.source_strip,
                  poly=sheets.poly * pitch / geometry.length,
                  gate_feed=sheets.poly * pitch / 2 / geometry.length,
                  drain_contact=contact, source_contact=contact)


def lumped_contact(geometry, sheets):
    return sheets.contact / geometry.contacts(geometry.width)


def resistor(name, a, b, value):
    if value < 0:
        raise DeckError(f"resistor {name} has a negative value {value}")
    return f"R{name} {a} {b} {max(value, LEAST_RESISTANCE):.6g}"


def device_line(name, drain, gate, source, geometry, multiplier=None):
    line = f"X{name} {drain} {gate} {source} 0 sg13_lv_nmos w={geometry.width:g}u l={geometry.length:g}u"
    return line + (f" m={multiplier:.12g}" if multiplier is not None else "")


def lumped_device(name, drain, gate, source, geometry, contact, source_contact=None):
    source_contact = contact if source_contact is None else source_contact
    return [device_line(name, f"{name}_d", gate, f"{name}_s", geometry),
            resistor(f"{name}_cd", drain, f"{name}_d", contact),
            resistor(f"{name}_cs", f"{name}_s", source, source_contact)]


def equivalent_resistances(geometry, sheets):
    """Series resistances (drain, source) of a lumped device that loses the end-fed device's current, by hand."""
    return tuple(hand.mean_rise(1.0, sheets.activ, width, sheets.contact, geometry)
                 for width in (geometry.drain_strip, geometry.source_strip))


def sliced_device(name, drain, gate, source, geometry, values):
    """Slices keep the W-dependent model of the whole device through m = 1/N. Slice 1 is at the contact end."""
    count = values.slices
    lines = [device_line(f"{name}_m{k}", f"{name}_d{k}", f"{name}_g{k}", f"{name}_s{k}", geometry, 1 / count)
             for k in range(1, count + 1)]

    # Join the strips and the poly between slice centres
    for k in range(1, count):
        lines += [resistor(f"{name}_rd{k}", f"{name}_d{k}", f"{name}_d{k + 1}", values.drain_strip),
                  resistor(f"{name}_rs{k}", f"{name}_s{k}", f"{name}_s{k + 1}", values.source_strip),
                  resistor(f"{name}_rg{k}", f"{name}_g{k}", f"{name}_g{k + 1}", values.poly)]

    # Contact the first slices and feed the gate at the far end
    for k in range(1, values.contacted_slices + 1):
        lines += [resistor(f"{name}_cd{k}", drain, f"{name}_d{k}", values.drain_contact),
                  resistor(f"{name}_cs{k}", f"{name}_s{k}", source, values.source_contact)]
    lines.append(resistor(f"{name}_gf", gate, f"{name}_g{count}", values.gate_feed))
    return lines


def pair(name, geometry, make):
    """A differential pair with ideal loads and tail. The positive input pulls name_yn down."""
    return [f"R{name}_ly vdd {name}_y {LOAD:g}", f"R{name}_lyn vdd {name}_yn {LOAD:g}",
            f"C{name}_y {name}_y 0 {OUTPUT_LOAD:g}", f"C{name}_yn {name}_yn 0 {OUTPUT_LOAD:g}",
            f"I{name}_tail {name}_t 0 {TAIL_CURRENT:g}",
            *make(f"{name}_p", f"{name}_yn", "inp", f"{name}_t"),
            *make(f"{name}_n", f"{name}_y", "inn", f"{name}_t")]


def header(corner, kit_name=kit.KIT):
    if corner not in CORNERS:
        raise DeckError(f"unknown corner {corner!r}")
    if kit_name != kit.KIT:
        raise DeckError(f"kit {kit_name!r} is not {kit.KIT}")
    spec = CORNERS[corner]
    return [f".lib cornerMOSlv.lib mos_{spec['process']}", f".temp {spec['temp']:g}"], spec


def inputs(vdd):
    low = vdd - INPUT_SWING

    def wave(first, second):
        points = [(0, first), (FIRST_STEP, first), (FIRST_STEP + RAMP, second),
                  (SECOND_STEP, second), (SECOND_STEP + RAMP, first)]
        return " ".join(f"{time:g} {level:g}" for time, level in points)

    return [f"Vdd vdd 0 {vdd:g}", f"Vinp inp 0 pwl({wave(vdd, low)})", f"Vinn inn 0 pwl({wave(low, vdd)})"]


def transient_figures(name):
    """Measure into m_ names and print copies, so each figure is printed exactly once."""
    lines = [f"let out_{name} = v({name}_y) - v({name}_yn)"]
    for label, time in (("a", FIRST_STEP - SETTLE_MARGIN), ("b", SECOND_STEP - SETTLE_MARGIN)):
        lines.append(f"meas tran m_swing_{name}_{label} find out_{name} at={time:g}")
    for edge in ("fall", "rise"):
        lines.append(f"meas tran m_delay_{name}_{edge} trig in_diff val=0 {edge}=1 targ out_{name} val=0 {edge}=1")
    for figure in (f"swing_{name}_a", f"swing_{name}_b", f"delay_{name}_fall", f"delay_{name}_rise"):
        lines += [f"let {figure} = m_{figure}", f"print {figure}"]
    return lines


def bench(corner, sheets, slices=DEFAULT_SLICES, geometry=None, transient=True, time_step=TIME_STEP):
    """One deck: lumped, end-fed and gate-fed pairs, and single devices at the lumped pair's operating point."""
    geometry = geometry or Geometry.from_rules()
    lines, spec = header(corner)
    hot = sheets.at(spec["temp"])
    end_fed = ladder(geometry, hot, slices)
    gate_fed = ladder(geometry, hot, slices, contacted=geometry.width)
    contact = lumped_contact(geometry, hot)
    makers = {
        "lumped": lambda name, d, g, s: lumped_device(name, d, g, s, geometry, contact),
        "endfed": lambda name, d, g, s: sliced_device(name, d, g, s, geometry, end_fed),
        "gatefed": lambda name, d, g, s: sliced_device(name, d, g, s, geometry, gate_fed),
    }

    title = (f"* End-fed strip bench, {corner} {spec['vdd']:g} V {spec['temp']:g} C, {sheets.name} resistances, "
             f"{slices} slices")
    body = [title, *lines, "", *inputs(spec["vdd"]), ""]
    for name, make in makers.items():
        body += pair(name, geometry, make) + [""]

    # Copy the lumped pair's on-device terminals for the single devices
    body += ["Eop_d op_d 0 lumped_yn 0 1", "Eop_s op_s 0 lumped_t 0 1"]
    singles = dict(makers)
    drain_series, source_series = equivalent_resistances(geometry, hot)
    singles["equivalent"] = lambda name, d, g, s: lumped_device(name, d, g, s, geometry, drain_series, source_series)
    for name, make in singles.items():
        body += [f"Vsense_{name} op_d single_{name}_in 0", *make(f"single_{name}", f"single_{name}_in", "vdd", "op_s")]

    control = [".control", "op"]
    for name in singles:
        control += [f"let on_{name} = i(vsense_{name})", f"print on_{name}"]
    control += [f"let drop_source = v(single_endfed_s{slices}) - v(op_s)", "print drop_source",
                f"let drop_drain = v(single_endfed_in) - v(single_endfed_d{slices})", "print drop_drain"]
    if transient:
        control += [f"tran {time_step:g} {STOP:g} 0 {time_step:g}", "let in_diff = v(inp) - v(inn)"]
        for name in makers:
            control += transient_figures(name)
    control += [".endc"]
    return "\n".join(body + ["", *control, ".end", ""])


def zero_sheets():
    return kit.Sheets("zero", 0.0, 0.0, 0.0, 0.0, 0.0)


def write_decks(folder, slices=DEFAULT_SLICES, contacted=1.5, kit_name=kit.KIT, log=print):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sets = kit.resistance_sets(kit_name)
    geometry = Geometry.from_rules(contacted=contacted)
    written = []
    for corner in CORNERS:
        for name, sheets in sets.items():
            path = folder / f"{corner}_{name}.sp"
            path.write_text(bench(corner, sheets, slices, geometry))
            log(f"wrote {path}")
            written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the end-fed strip decks")
    parser.add_argument("--out", default="build/strip/decks")
    parser.add_argument("--slices", type=int, default=DEFAULT_SLICES)
    parser.add_argument("--contacted", type=float, default=1.5, help="contacted length at the strip end (um)")
    args = parser.parse_args(argv)
    try:
        write_decks(args.out, args.slices, args.contacted)
    except (DeckError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
