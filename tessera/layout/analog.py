# Analog cell layout from its schematic

import math
from dataclasses import dataclass
from pathlib import Path

from tessera.layout.devices import Gate, Strip, round_up
from tessera.layout.draw import Canvas, load_tables
from tessera.layout.frame import Frame
from tessera.netlist import Device, read_subcircuit

# Largest finger width of each device type (um), so that a device with its straps and gate pad fits one half
FINGER_LIMIT = {"nmos": 2.0, "pmos": 1.8}

SUPPLIES = ("VDD", "VSS")


@dataclass
class Pin:
    """One device terminal, reached from above by a Metal2 vertical at x."""
    net: str
    x: float
    y: float


class AnalogCell(Frame):
    """A cell drawn from a device list: MOS devices in the lower half, resistors at the right."""

    def __init__(self, canvas, rules, template, sites):
        super().__init__(canvas, rules, template, sites)
        self.middle = template["rails"]["vdd"]
        self.pins = []
        self.pmos_span = (self.height, 0.0)
        rules = self.rules
        # Straps are as tall as a Via1 pad; the outer one keeps the wide-line space from the rail
        self.strap = self.via_pad
        self.strap_outer = template["rails"]["width"] / 2 + rules["M1_e"]
        self.activ_start = round(self.strap_outer + self.strap + rules["M1_b"] - (rules["Cnt_c"] - rules["M1_c1"]), 6)
        self.end_strip = rules["Cnt_c"] + rules["Cnt_a"] + rules["Cnt_f"]
        self.inner_strip = rules["Cnt_a"] + 2 * rules["Cnt_f"]
        # Gate pads sit left of the Activ, a Metal2 pitch from the first source column
        self.pad_offset = round_up(self.metal2 + rules["Mn_b"] - rules["Cnt_c"] - self.cont / 2, self.step)

    # Local distance from the rail, taken inward, to a y in the cell
    def place_y(self, kind, distance):
        return round(distance if kind == "nmos" else self.middle - distance, 6)

    # Split every schematic finger alike, so that devices of one finger size match wherever they are drawn
    def fingers(self, device):
        unit = device.w / device.ng
        return device.m * device.ng * math.ceil(round(unit / FINGER_LIMIT[device.kind], 6))

    # Lowest rppd body edge: its implant keeps EXTB.c from the substrate tap's pSD
    def resistor_floor(self):
        rules, taps = self.rules, self.template["taps"]
        head = rules["Rppd_c"] + self.cont + rules["Cnt_d"]
        return round_up(taps["substrate_psd_half"] + rules["EXTB_c"] + rules["Rppd_b"] + head, self.step)

    # Draw wide NMOS fingers as the body does, with the gates along x, when the stack fits the half
    def lies_flat(self, device):
        return device.kind == "nmos" and device.w / device.ng > FINGER_LIMIT["nmos"] and self.stack_fingers(device) > 0

    # Most gates of one flat stack that fit the half
    def stack_fingers(self, device):
        top = self.middle - self.template["rails"]["width"] / 2 - self.rules["M1_e"] + self.rules["Cnt_c"]
        room = top - self.stack_bottom() - 2 * self.end_strip + self.inner_strip
        return int(room // (device.l + self.inner_strip))

    # Draw the fingers in as many flat stacks as the half needs, side by side
    def mos_flats(self, device, x0):
        total, most = device.m * device.ng, self.stack_fingers(device)
        step = round_up(self.metal2 + self.rules["Mn_b"], self.step)
        pins, x = [], x0
        while total > 0:
            count = min(total, most)
            more, right = self.mos_flat(device, x, count)
            pins += more
            total -= count
            x = round_up(right + 2 * step + self.pad, self.step)
        return pins, right

    def mos_flat(self, device, x0, fingers):
        rules, canvas = self.rules, self.canvas
        drain, gate, source, bulk = device.nodes
        if bulk != "VSS":
            raise ValueError(f"{device.name}: bulk on {bulk}, the layout ties it to VSS")
        # Put a VSS terminal on the strip beside the rail
        if drain == "VSS" and source != "VSS":
            drain, source = source, drain
        width = device.w / device.ng
        items = [Strip(source, self.end_strip, "low")]
        for k in range(fingers):
            last = k == fingers - 1
            net = (drain if k % 2 == 0 else source)
            items += [Gate(f"{device.name}.{k}", device.l),
                      Strip(net, self.end_strip if last else self.inner_strip, "high" if last else "centre")]
        strips, gates, _ = self.stack(x0, self.stack_bottom(), width, items)

        # Join the gates in a poly bar on the pad side and take the gate at its middle
        near = x0 - rules["Gat_d"]
        low = min(gates.values()) - device.l / 2
        high = max(gates.values()) + device.l / 2
        pad_x, pad_y = near - self.pad / 2, round_up((low + high) / 2, self.step)
        canvas.box("GatPoly", near - self.pad, min(low, pad_y - self.pad / 2), near, max(high, pad_y + self.pad / 2))
        canvas.square("Cont", pad_x, pad_y, self.cont)
        width1, height1 = self.bias_pad(1)
        canvas.box("Metal1", pad_x - width1 / 2, pad_y - height1 / 2, pad_x + width1 / 2, pad_y + height1 / 2)
        pins = [Pin(gate, pad_x, pad_y)]

        # Contact each strip clear of the gate pad, and take source and drain at their own x
        step = round_up(self.metal2 + rules["Mn_b"], self.step)
        # The gate pin's Via1 pad is wider than the contact's
        pad_edge = pad_x + max(width1 / 2, self.via_end)
        start = round_up(pad_edge + rules["M1_b"] + rules["M1_c1"], self.step)
        end = x0 + width - rules["Cnt_c"]
        count = int(round((end - start - self.cont) / self.cont_pitch, 6)) + 1
        first = max(start + self.cont / 2, pad_x + step, pad_edge + rules["M1_b"] + self.via_end)
        xs = {source: round_up(first, self.step)}
        xs[drain] = xs[source] + step
        bottom = min(y for y_list in strips.values() for y in y_list)
        for net, y_list in strips.items():
            for y in y_list:
                for k in range(count):
                    canvas.square("Cont", round(start + self.cont / 2 + k * self.cont_pitch, 6), y, self.cont)
                right = start + self.cont + (count - 1) * self.cont_pitch + rules["M1_c1"]
                if net == "VSS" and y == bottom:
                    # Run the strip beside the rail straight into it
                    canvas.box("Metal1", start - rules["M1_c1"], 0, right, y + self.cont / 2)
                    continue
                canvas.box("Metal1", start - rules["M1_c1"], y - self.cont / 2, right, y + self.cont / 2)
                pins.append(Pin(net, xs[net], y))
        return pins, x0 + width

    # Draw one MOS device with its gate pad at the left; return its pins
    def mos(self, device, x0):
        if self.lies_flat(device):
            return self.mos_flats(device, x0)
        rules, canvas = self.rules, self.canvas
        drain, gate, source, bulk = device.nodes
        expected = "VSS" if device.kind == "nmos" else "VDD"
        if bulk != expected:
            raise ValueError(f"{device.name}: bulk on {bulk}, the layout ties it to {expected}")
        rail = expected
        # Put a supply terminal on the rail side
        if drain == rail and source != rail:
            drain, source = source, drain

        fingers = self.fingers(device)
        # Round each finger to the grid; sign-off allows 1 % on the merged width
        width = round(round(device.total_width / fingers / self.step) * self.step, 6)
        if abs(width * fingers - device.total_width) > 0.01 * device.total_width:
            raise ValueError(f"{device.name}: {fingers} fingers of {width} um miss its width by more than 1 %")
        length = device.l
        activ_low = self.activ_start
        activ_high = round(activ_low + width, 6)
        y = lambda distance: self.place_y(device.kind, distance)  # noqa: E731

        # Lay out the diffusion columns and gates along x
        columns, gates = [], []
        x = x0
        columns.append(x + rules["Cnt_c"] + self.cont / 2)
        x += self.end_strip
        for k in range(fingers):
            gates.append((x, x + length))
            x += length
            last = k == fingers - 1
            columns.append(x + rules["Cnt_f"] + self.cont / 2)
            x += self.end_strip if last else self.inner_strip
        activ_right = x
        box = lambda x1, d1, x2, d2: (x1, min(y(d1), y(d2)), x2, max(y(d1), y(d2)))  # noqa: E731
        canvas.box("Activ", *box(x0, activ_low, activ_right, activ_high))
        if device.kind == "pmos":
            self.pmos_span = (min(self.pmos_span[0], y(activ_high)), max(self.pmos_span[1], y(activ_low)))

        # Draw the gates, the poly bar beyond the Activ and the gate pad at its left end
        bar_low = activ_high + rules["Gat_c"]
        bar_high = bar_low + self.pad
        pad_x = round(x0 - self.pad_offset, 6)
        for left, right in gates:
            canvas.box("GatPoly", *box(left, activ_low - rules["Gat_c"], right, bar_low))
        canvas.box("GatPoly", *box(pad_x - self.pad / 2, bar_low, gates[-1][1], bar_high))
        pad_centre = (bar_low + bar_high) / 2
        canvas.square("Cont", pad_x, y(pad_centre), self.cont)
        width1, height1 = self.bias_pad(1)
        canvas.box("Metal1", *box(pad_x - width1 / 2, pad_centre - height1 / 2, pad_x + width1 / 2,
                                  pad_centre + height1 / 2))

        # Contact every column along the finger
        span = width - 2 * rules["Cnt_c"]
        count = int(round((span - self.cont) / self.cont_pitch, 6)) + 1
        if count < 1:
            raise ValueError(f"{device.name}: finger of {width} um takes no contact")
        first = activ_low + rules["Cnt_c"] + self.cont / 2
        top = first + (count - 1) * self.cont_pitch + self.cont / 2 + rules["M1_c1"]
        bottom = first - self.cont / 2 - rules["M1_c1"]
        strap_low, strap_high = bar_low, bar_low + self.strap
        pins = [Pin(gate, pad_x, y(pad_centre))]
        for index, cx in enumerate(columns):
            for k in range(count):
                canvas.square("Cont", cx, y(first + k * self.cont_pitch), self.cont)
            half = self.cont / 2
            if index % 2 == 0:
                # Source columns run out to the outer strap or to the rail
                outer = 0 if source == rail else self.strap_outer
                canvas.box("Metal1", *box(cx - half, outer, cx + half, top))
            else:
                canvas.box("Metal1", *box(cx - half, bottom, cx + half, strap_high))
        sources, drains = columns[0::2], columns[1::2]
        canvas.box("Metal1", *box(drains[0] - self.via_end, strap_low, drains[-1] + self.via_end, strap_high))
        pins.append(Pin(drain, drains[0], y((strap_low + strap_high) / 2)))
        if source != rail:
            canvas.box("Metal1", *box(sources[0] - self.via_end, self.strap_outer, sources[-1] + self.via_end,
                                      self.strap_outer + self.strap))
            pins.append(Pin(source, sources[0], y(self.strap_outer + self.strap / 2)))
        return pins, activ_right

    # Draw a resistor as rppd segments in series; return its two end pins
    def resistor(self, device, x0, body_low, body_high):
        first, second, body = device.nodes
        if body != "VSS":
            raise ValueError(f"{device.name}: body on {body}, the layout ties it to VSS")
        # Keep the schematic's segments, so that a replica resistor has the heads of the body's own
        segments = device.m
        length = round(round(device.l / segments / self.step) * self.step, 6)
        if length > body_high - body_low:
            raise ValueError(f"{device.name}: a segment of {length} um does not fit the {body_high - body_low} um "
                             "between the rails; split it in the schematic")
        pitch = self.rppd_pitch(device.w)
        xs = [round(x0 + k * pitch, 6) for k in range(segments)]
        low = round(round((body_low + body_high - length) / 2 / self.step) * self.step, 6)
        pads, right = self.rppd_segments(xs, device.w, low, low + length, device.kind)

        # Chain the segments head to head
        for k in range(segments - 1):
            side = 1 if k % 2 == 0 else -1
            a, b = pads[k, side], pads[k + 1, side]
            self.canvas.box("Metal1", a[0], a[1], b[2], a[3])
        end_side = 1 if segments % 2 == 0 else -1
        start, end = pads[0, -1], pads[segments - 1, -end_side]
        centre = lambda box: ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)  # noqa: E731
        pins = [Pin(first, *centre(start)), Pin(second, *centre(end))]

        # Take the far end of a lone segment one Metal2 pitch aside, so that its two verticals never meet
        if segments == 1:
            step = round_up(self.metal2 + self.rules["Mn_b"], self.step)
            x = pins[1].x + step
            self.canvas.box("Metal1", end[0], end[1], x + self.via_end, end[3])
            pins[1] = Pin(second, x, pins[1].y)
            right = max(right, x + self.via_end)
        return pins, right

    # Draw the NWell over the PMOS columns and the n-tap under the VDD rail
    # The well reaches down to the substrate tap's spacing, because the PMOS fingers hang from the VDD rail.
    def well(self, left, right):
        rules, template = self.rules, self.template
        _, high = template["nwell"]["span"]
        low = round_up(template["taps"]["substrate_activ_half"] + rules["NW_f"], rules["grid"])
        canvas = self.canvas
        canvas.box("NWell", left - rules["NW_c"], low, right + rules["NW_c"], high)
        # Cover every PMOS with one pSD, which encloses each gate by pSD.i
        bottom, top = self.pmos_span
        canvas.box("pSD", left - rules["pSD_i"], bottom - rules["pSD_i"], right + rules["pSD_i"], top + rules["pSD_i"])
        tap_low, tap_high = template["taps"]["ntap_activ"]
        tap_left, tap_right = left - rules["NW_c"] + rules["NW_e"], right + rules["NW_c"] - rules["NW_e"]
        canvas.box("Activ", tap_left, tap_low, tap_right, tap_high)
        x = tap_left + rules["Cnt_c"] + self.cont / 2
        while x + self.cont / 2 + rules["Cnt_c"] <= tap_right:
            canvas.square("Cont", round(x, 6), self.middle, self.cont)
            x += template["taps"]["contact_pitch"]

    # Join every pin of a net in Metal3 tracks, and the supplies at their rails
    def route(self, ports):
        rules, canvas = self.rules, self.canvas
        nets = {}
        for pin in self.pins:
            nets.setdefault(pin.net, []).append(pin)
        used = {}
        for pin in self.pins:
            used.setdefault(round(pin.x, 6), []).append(pin)

        targets = {}
        for net, pins in nets.items():
            if net in SUPPLIES:
                # Reach a VSS rail through a Metal1 tooth inside the cell, clear of the cells above and below
                clearance = self.template["pins"]["edge_clearance"] + rules["V1_c1"] + self.via / 2
                rails = [clearance, self.height - clearance] if net == "VSS" else [self.middle]
                for pin in pins:
                    targets[id(pin)] = round(min(rails, key=lambda rail: abs(rail - pin.y)), 6)
                continue
            if net == "VBN":
                for pin in pins:
                    targets[id(pin)] = min(self.template["vbn"]["centres"], key=lambda bar: abs(bar - pin.y))
                continue
            if len(pins) < 2 and net not in ports:
                raise ValueError(f"net {net} has only one pin")

        # Assign Metal3 tracks to the other nets, left edge first
        tracks = self.tracks()
        ends = [-1e9] * len(tracks)
        spans = []
        for net, pins in nets.items():
            if net in SUPPLIES or net == "VBN":
                continue
            left = min(pin.x for pin in pins) - self.via_end
            right = max(pin.x for pin in pins) + self.via_end
            right = max(right, left + rules["Mn_d"] / self.metal2)
            spans.append((left, right, net))
        spans.sort()
        for left, right, net in spans:
            mean = sum(pin.y for pin in nets[net]) / len(nets[net])
            free = [k for k in range(len(tracks)) if ends[k] + rules["Mn_b"] <= left]
            if not free:
                raise ValueError(f"no Metal3 track left for net {net}")
            k = min(free, key=lambda index: abs(tracks[index] - mean))
            ends[k] = right
            half = self.metal2 / 2
            canvas.box("Metal3", round(left, 6), tracks[k] - half, round_up(right, self.step), tracks[k] + half)
            for pin in nets[net]:
                targets[id(pin)] = tracks[k]

        # Drop a Metal2 vertical from every pin to its track or rail
        drawn = {}
        for pin in self.pins:
            target = targets[id(pin)]
            low, high = sorted((pin.y, target))
            # Keep each vertical long enough for the Metal2 area rule
            least = rules["Mn_d"] / self.metal2 - 2 * self.via_end
            if high - low < least:
                high = low + least
            key = round(pin.x, 6)
            for other_low, other_high, other in drawn.get(key, []):
                if low - self.via_end < other_high + self.via_end + rules["Mn_b"] and \
                        other_low - self.via_end < high + self.via_end + rules["Mn_b"] and other != pin.net:
                    raise ValueError(f"pins of {pin.net} and {other} share x = {pin.x}")
            drawn.setdefault(key, []).append((low, high, pin.net))
            self.via1(pin.x, pin.y, metal1=True, metal2=True)
            self.vertical(pin.x, low, high)
            if pin.net in SUPPLIES:
                self.canvas.square("Via1", pin.x, target, self.via)
                if pin.net == "VSS":
                    rail = 0.0 if target < self.middle else self.height
                    edge = target + (1 if rail == 0 else -1) * (self.via / 2 + rules["V1_c"])
                    canvas.box("Metal1", pin.x - self.via_end, min(rail, edge), pin.x + self.via_end, max(rail, edge))
            else:
                canvas.square("Via2", pin.x, target, rules["Vn_a"])

    # Metal3 track centres clear of the VBN bars and the cell's edges
    def tracks(self):
        rules, vbn = self.rules, self.template["vbn"]
        pitch = round_up(self.metal2 + rules["Mn_b"], self.step)
        # The Metal2 pad under each Via2 must stay inside the edge clearance too
        edge = self.template["pins"]["edge_clearance"] + max(self.metal2 / 2, self.via_end)
        clear = vbn["width"] / 2 + rules["Mn_e"] + self.metal2 / 2
        spans = [(edge, vbn["centres"][0] - clear), (vbn["centres"][0] + clear, vbn["centres"][1] - clear),
                 (vbn["centres"][1] + clear, self.height - edge)]
        found = []
        for low, high in spans:
            y = round_up(low, self.step)
            while y <= high + 1e-9:
                found.append(round(y, 6))
                y += pitch
        return found


def build_cell(name, schematic, rules_path=None, template_path=None):
    rules, template = load_tables(rules_path, template_path)
    subcircuit = read_subcircuit(schematic, name)
    for port in ("VBN", "VDD", "VSS"):
        if port not in subcircuit.ports:
            raise ValueError(f"{name}: no port {port}")

    # Lay the devices out once on a scratch canvas to learn the width
    layout = draw(subcircuit, rules, template, None)
    sites = math.ceil(round(layout / template["frame"]["site_width"], 6))
    canvas = Canvas(name, rules["layers"], rules["rules"]["grid"])
    draw(subcircuit, rules, template, (canvas, sites))
    return canvas


def draw(subcircuit, rules, template, target):
    if target is None:
        canvas, sites = Canvas("scratch", rules["layers"], rules["rules"]["grid"]), 400
    else:
        canvas, sites = target
    cell = AnalogCell(canvas, rules, template, sites)
    table = cell.rules
    if target is not None:
        cell.frame()
        cell.bias_bars()

    # Place the devices left to right in the order of their connections
    devices = placement(chains(subcircuit, cell.height - 2 * cell.resistor_floor()))
    if devices[0].kind in ("nmos", "pmos"):
        cursor = round_up(template["neighbour"]["nwell_overhang"] + table["NW_d"], table["grid"])
    else:
        cursor = round_up(template["neighbour"]["psd_overhang"] + table["EXTB_c"] + table["Sal_c"], table["grid"])
    step = round_up(cell.metal2 + table["Mn_b"], cell.step)
    mos = ("nmos", "pmos")
    run = None
    previous = None
    for device in devices:
        if device.kind in mos:
            # Keep n+ Activ a well space from each PMOS run's NWell
            if previous in mos and previous != device.kind:
                cursor += 2 * table["NW_c"]
            elif previous is not None and previous not in mos:
                cursor += table["Sal_c"]
            x0 = round_up(cursor + cell.pad_offset + cell.pad / 2, cell.step)
            pins, right = cell.mos(device, x0)
            if device.kind == "pmos":
                run = (run[0] if run else x0, right)
            cursor = right + step
        else:
            if previous in mos:
                cursor += table["NW_c"] + table["EXTB_c"] + table["Rppd_b"]
            body_low = cell.resistor_floor()
            pins, right = cell.resistor(device, round_up(cursor, cell.step), body_low, cell.height - body_low)
            # Keep separate resistors a SalBlock space apart
            cursor = right + table["Sal_b"] + table["Sal_c"]
        if run and device.kind != "pmos":
            cell.well(*run)
            run = None
        cell.pins.extend(pins)
        previous = device.kind
    if run:
        cell.well(*run)
    cell.route(subcircuit.ports)

    # Join the two VBN bars in Metal2 beyond the last device
    join = round_up(cursor + cell.metal2 / 2, cell.step)
    low, high = template["vbn"]["centres"]
    for bar in (low, high):
        canvas.square("Via2", join, bar, table["Vn_a"])
    cell.vertical(join, low, high)
    edge = join + cell.metal2 / 2 + template["neighbour"]["psd_overhang"] + table["EXTB_c"]
    return edge


# Draw resistors in series as one chain of segments, which sign-off merges as it merges the schematic's
def chains(subcircuit, limit):
    resistors = [device for device in subcircuit.devices if device.kind in ("rppd", "rhigh")]
    uses = {}
    for device in subcircuit.devices:
        for node in device.nodes[:2] if device in resistors else device.nodes:
            uses.setdefault(node, []).append(device)

    def inner(node):
        ends = uses.get(node, [])
        return (node not in subcircuit.ports and len(ends) == 2 and all(end in resistors for end in ends)
                and ends[0].kind == ends[1].kind and ends[0].w == ends[1].w)

    # Stop after as many steps as there are resistors, because a closed loop has no end
    def walk(first):
        chain, came, current = [first], None, first
        for _ in range(len(resistors) + 1):
            nodes = [node for node in current.nodes[:2] if inner(node)]
            step = [other for node in nodes for other in uses[node] if other is not current and other is not came]
            if not step:
                return chain
            came, current = current, step[0]
            chain.append(current)
        raise ValueError(f"resistors from {first.name} close a loop with no end")

    merged, seen = [], set()
    for device in subcircuit.devices:
        if device in seen:
            continue
        if device not in resistors:
            merged.append(device)
            continue
        # Walk to one end of the chain, then collect it to the other
        start = walk(device)[-1]
        chain = walk(start)
        seen.update(chain)
        ends = [node for item in chain for node in item.nodes[:2] if not inner(node)]
        if len(ends) != 2:
            raise ValueError(f"resistor chain from {start.name} has ends {ends}")
        # Keep one segment for each resistor of the chain, or more where one is too long for the height
        length = round(sum(item.l for item in chain), 6)
        count = sum(max(1, math.ceil(round(item.l / limit, 6))) for item in chain)
        merged.append(Device(chain[0].name, chain[0].kind, (ends[0], ends[1], chain[0].nodes[2]), chain[0].w, length,
                             count))
    return merged


# Order the devices so that each follows the one it shares the most nets with
def placement(devices):
    def nets(device):
        return {node for node in device.nodes if node not in SUPPLIES}

    left = list(devices)
    order = [left.pop(0)]
    while left:
        recent = order[-3:]
        scores = [sum(len(nets(device) & nets(other)) * (k + 1) for k, other in enumerate(recent)) for device in left]
        best = max(range(len(left)), key=lambda index: (scores[index], -index))
        order.append(left.pop(best))
    return order


def bias():
    return build_cell("tessera_bias_1", Path(__file__).resolve().parents[2] / "cdl" / "tessera_bias_1.cdl")
