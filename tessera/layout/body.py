# Universal body layout

import math
from dataclasses import dataclass

from tessera.layout.draw import Canvas, load_tables

SITES = 46

# Tree and tail devices, in um; the tail's two fingers share the bottom pair's Activ, so each is
# as wide as a tree device
TREE_WIDTH = 4.0
TREE_LENGTH = 0.13
TAIL_LENGTH = 0.5

# Load resistors: three rppd segments in series for each output
LOAD_SEGMENTS = 3
LOAD_WIDTH = 0.5
LOAD_LENGTH = 4.6

# Floorplan: Activ left edges of the two device columns and the first site of the top channel
LOW_ACTIV_X = 3.36
TOP_ACTIV_X = 9.12
TOP_FIRST_SITE = 28

# Metal2 columns of the two programming channels, left to right
LOW_COLUMNS = ["LO", "HI", "BOT_N", "BOT", "MID_N", "MID"]
TOP_COLUMNS = ["HI", "LO", "TOP0", "TOP0_N", "TOP1", "TOP1_N", "Y", "Y_N"]

# Metal2 verticals over the lower device column, and over the top one (offsets from its Activ)
LOW_VERTICALS = {"n0": 4.0, "n1": 4.48, "t": 4.96}
TOP_VERTICALS = {"Y": 0.48, "Y_N": 0.96}
# Nets that join the two device columns through verticals in the gap between them
GAP_NETS = ["m10", "m11", "m00"]


def up(value, step):
    return round(math.ceil(round(value / step, 6)) * step, 6)


@dataclass(frozen=True)
class Strip:
    net: str
    height: float
    contact: str = "centre"


@dataclass(frozen=True)
class Gate:
    name: str
    length: float


class Body:
    """The fixed transistor layout; a program adds its Via1 sites and labels."""

    def __init__(self, canvas, rules, template):
        self.c = canvas
        self.r = r = rules["rules"]
        self.t = template
        self.height = template["frame"]["height"]
        self.width = SITES * template["frame"]["site_width"]
        self.stubs = {}
        # Sizes that are centred on a line are rounded to twice the grid
        self.step = 2 * r["grid"]

        # Derived sizes
        self.via = r["V1_a"]
        self.via_pad = self.via + 2 * r["V1_c"]
        self.via_end = self.via / 2 + r["V1_c1"]
        self.metal2 = r["Mn_a"]
        self.cont = r["Cnt_a"]
        self.cont_pitch = r["Cnt_a"] + r["Cnt_b"]
        self.pad = r["Cnt_a"] + 2 * r["Cnt_d"]
        self.outer_strip = r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"]
        self.inner_strip = r["Cnt_a"] + 2 * r["Cnt_f"]
        # Gate stubs start this far outside the Activ edge
        self.stub_start = r["Cnt_e"] - r["M1_c1"]
        # Strip contacts keep their Metal1 a spacing away from the stubs
        self.strip_margin = max(r["Cnt_c"], r["M1_b"] + 2 * r["M1_c1"] - r["Cnt_e"])

    def first_top_column(self):
        pins = self.t["pins"]
        return pins["first_column"] + TOP_FIRST_SITE * pins["column_pitch"]

    def top_column_x(self):
        pitch = self.t["pins"]["column_pitch"]
        return {name: self.first_top_column() + k * pitch for k, name in enumerate(TOP_COLUMNS)}

    # Frame: boundary, rails, taps
    def frame(self):
        c, t, width = self.c, self.t, self.width
        c.box("prBoundary", 0, 0, width, self.height)
        half = t["rails"]["width"] / 2
        for y in t["rails"]["vss"] + [t["rails"]["vdd"]]:
            c.box("Metal1", 0, y - half, width, y + half)
            c.box("Metal1_pin", 0, y - half, width, y + half)
        taps = t["taps"]
        overhang = taps["psd_side_overhang"]
        for y in t["rails"]["vss"]:
            c.box("Activ", 0, y - taps["substrate_activ_half"], width, y + taps["substrate_activ_half"])
            c.box("pSD", -overhang, y - taps["substrate_psd_half"], width + overhang, y + taps["substrate_psd_half"])
            x = taps["contact_pitch"] / 2
            while x < width:
                c.square("Cont", x, y, self.cont)
                x += taps["contact_pitch"]
        c.text("Metal1_text", "VDD", width / 2, t["rails"]["vdd"])
        for y in t["rails"]["vss"]:
            c.text("Metal1_text", "VSS", width / 2, y)

    # Lowest Activ edge: clear of the tap's pSD, and its strip's Metal1 clear of the VSS rail
    def stack_bottom(self):
        r, t = self.r, self.t
        return max(t["taps"]["substrate_psd_half"] + r["pSD_d"], t["rails"]["width"] / 2 + r["M1_e"] - r["Cnt_c"])

    # Device stack with horizontal gates; returns strip and gate centre lines and its top
    def stack(self, x0, y0, items):
        r = self.r
        y = y0
        strips, gates = {}, {}
        for item in items:
            size = item.height if isinstance(item, Strip) else item.length
            if isinstance(item, Gate):
                self.c.box("GatPoly", x0 - r["Gat_c"], y, x0 + TREE_WIDTH + r["Gat_c"], y + size)
                gates[item.name] = y + size / 2
            elif item.contact == "low":
                strips.setdefault(item.net, []).append(y + r["Cnt_c"] + self.cont / 2)
            elif item.contact == "high":
                strips.setdefault(item.net, []).append(y + size - r["Cnt_c"] - self.cont / 2)
            else:
                strips.setdefault(item.net, []).append(y + size / 2)
            y += size
        self.c.box("Activ", x0, y0, x0 + TREE_WIDTH, y)
        return strips, gates, y

    # Contacts and Metal1 along a strip
    def strip_metal(self, x1, y, left=None, right=None):
        x2 = x1 + TREE_WIDTH
        span = x2 - x1 - 2 * self.strip_margin
        count = int(round((span - self.cont) / self.cont_pitch, 6)) + 1
        used = self.cont + (count - 1) * self.cont_pitch
        start = x1 + self.strip_margin + (span - used) / 2 + self.cont / 2
        for k in range(count):
            self.c.square("Cont", start + k * self.cont_pitch, y, self.cont)
        end = self.r["M1_c1"] + self.cont / 2
        lo = start - end if left is None else left
        hi = start + (count - 1) * self.cont_pitch + end if right is None else right
        self.c.box("Metal1", lo, y - self.cont / 2, hi, y + self.cont / 2)

    def via1(self, x, y, metal1=True, metal2=True):
        self.c.square("Via1", x, y, self.via)
        if metal1:
            self.c.box("Metal1", x - self.via_end, y - self.via_pad / 2, x + self.via_end, y + self.via_pad / 2)
        if metal2:
            self.c.box("Metal2", x - self.metal2 / 2, y - self.via_end, x + self.metal2 / 2, y + self.via_end)

    def vertical(self, x, y1, y2):
        self.c.box("Metal2", x - self.metal2 / 2, min(y1, y2) - self.via_end, x + self.metal2 / 2,
                   max(y1, y2) + self.via_end)

    # Gate pad on the Activ edge and its Metal1 stub towards a channel
    def gate_stub(self, name, edge, side, y, reach):
        near = edge + side * self.r["Gat_d"]
        far = near + side * self.pad
        self.c.box("GatPoly", min(near, far), y - self.pad / 2, max(near, far), y + self.pad / 2)
        contact = edge + side * (self.r["Cnt_e"] + self.cont / 2)
        self.c.square("Cont", contact, y, self.cont)
        start = edge + side * self.stub_start
        self.c.box("Metal1", min(start, reach), y - self.via_pad / 2, max(start, reach), y + self.via_pad / 2)
        self.stubs[name] = y

    # Metal2 programming columns with their pin markers
    def channel(self, names, first_x):
        pins = self.t["pins"]
        xs = {}
        for index, name in enumerate(names):
            x = first_x + index * pins["column_pitch"]
            bottom = pins["edge_clearance"]
            if name == "Y_N":
                # Y_N starts above the Metal2 that brings the Y load under it
                bottom += self.metal2 + self.r["Mn_b"]
            for layer in ("Metal2", "Metal2_pin"):
                self.c.box(layer, x - pins["column_width"] / 2, bottom, x + pins["column_width"] / 2,
                           self.height - pins["edge_clearance"])
            xs[name] = x
        return xs

    # A tied column takes one Via1 on the VDD rail
    def tie_high(self, x):
        self.via1(x, self.t["rails"]["vdd"], metal1=False, metal2=False)

    # LO reaches both VSS rails through a Metal1 tooth and a Via1
    def tie_low(self, x):
        clearance = self.t["pins"]["edge_clearance"]
        for rail in self.t["rails"]["vss"]:
            inner = 1 if rail == 0 else -1
            y = rail + inner * (clearance + self.r["V1_c1"] + self.via / 2)
            self.c.square("Via1", x, y, self.via)
            tooth = y + inner * (self.via / 2 + self.r["V1_c"])
            self.c.box("Metal1", x - self.via_end, min(rail, tooth), x + self.via_end, max(rail, tooth))

    def draw(self):
        self.frame()
        low = self.low_devices()
        top = self.top_devices()
        self.loads()
        self.wiring(low, top)
        self.bias_bars()
        self.low_channel = self.channel(LOW_COLUMNS, self.t["pins"]["first_column"])
        self.top_channel = self.channel(TOP_COLUMNS, self.first_top_column())
        for channel in (self.low_channel, self.top_channel):
            self.tie_high(channel["HI"])
            self.tie_low(channel["LO"])

    # Lower levels and tail, stubs to the left channel
    def low_devices(self):
        r, x0 = self.r, LOW_ACTIV_X
        outer, inner = self.outer_strip, self.inner_strip
        chain = [Strip("n0", outer, "low"), Gate("bot.0", TREE_LENGTH), Strip("t", inner),
                 Gate("tail.0", TAIL_LENGTH), Strip("VSS", inner), Gate("tail.1", TAIL_LENGTH),
                 Strip("t", inner), Gate("bot.1", TREE_LENGTH), Strip("n1", outer, "high")]
        bottom = self.stack_bottom()
        strips, gates, _ = self.stack(x0, bottom, chain)
        pair_height = 2 * outer + inner + 2 * TREE_LENGTH
        y = self.height - bottom - 2 * pair_height - r["Act_b"]
        for net, middle in (("m0", "n0"), ("m1", "n1")):
            level = "mid" + net[1]
            pair = [Strip(net + "0", outer, "low"), Gate(level + ".0", TREE_LENGTH), Strip(middle, inner),
                    Gate(level + ".1", TREE_LENGTH), Strip(net + "1", outer, "high")]
            more, more_gates, y = self.stack(x0, y, pair)
            y += r["Act_b"]
            for key, values in more.items():
                strips.setdefault(key, []).extend(values)
            gates.update(more_gates)
        reach = self.t["pins"]["first_column"] - self.via_end
        for name in ("bot.0", "bot.1", "mid0.0", "mid0.1", "mid1.0", "mid1.1"):
            self.gate_stub(name, x0, -1, gates[name], reach)

        # Tail gates join in a poly bar that takes VBN
        bar = x0 + TREE_WIDTH + r["Gat_c"]
        self.c.box("GatPoly", bar, gates["tail.0"] - TAIL_LENGTH / 2, bar + self.pad, gates["tail.1"] + TAIL_LENGTH / 2)
        self.vbn_x = bar + self.pad / 2
        return strips, gates

    # Top level: four pairs, stubs to the right channel
    def top_devices(self):
        x0 = TOP_ACTIV_X
        outer, inner = self.outer_strip, self.inner_strip
        strips, gates = {}, {}
        y = self.stack_bottom()
        for low_pair, high_pair in ((0, 3), (1, 2)):
            lower, upper = f"top{low_pair}", f"top{high_pair}"
            items = [Strip("Y_N", outer, "low"), Gate(lower + ".pos", TREE_LENGTH), Strip(f"m{low_pair:02b}", inner),
                     Gate(lower + ".neg", TREE_LENGTH), Strip("Y", inner), Gate(upper + ".neg", TREE_LENGTH),
                     Strip(f"m{high_pair:02b}", inner), Gate(upper + ".pos", TREE_LENGTH), Strip("Y_N", outer, "high")]
            more, more_gates, end = self.stack(x0, y, items)
            for key, values in more.items():
                strips.setdefault(key, []).extend(values)
            gates.update(more_gates)
            y = self.height - end
        reach = self.top_column_x()[TOP_COLUMNS[-1]] + self.via_end
        for name, y in gates.items():
            self.gate_stub(name, x0 + TREE_WIDTH, 1, y, reach)
        return strips, gates

    # rppd loads at the right edge, each three segments in series
    def loads(self):
        r, c = self.r, self.c
        mid = self.t["rails"]["vdd"]
        body_lo, body_hi = mid - LOAD_LENGTH / 2, mid + LOAD_LENGTH / 2
        head = r["Rppd_c"] + self.cont + r["Cnt_d"]
        inset = r["Cnt_d"] - r["M1_c1"]
        pitch = LOAD_WIDTH + max(r["Gat_b"], r["M1_b"] - 2 * inset)
        start = up(self.top_column_x()[TOP_COLUMNS[-1]] + self.via_end + r["M1_b"] - inset, r["grid"])
        xs = [start + k * pitch for k in range(2 * LOAD_SEGMENTS)]
        left, right = xs[0], xs[-1] + LOAD_WIDTH
        implant = head + r["Rppd_b"]
        for layer in ("pSD", "EXTBlock"):
            c.box(layer, left - r["Rppd_b"], body_lo - implant, right + r["Rppd_b"], body_hi + implant)
        for layer in ("EXTBlock", "SalBlock"):
            c.box(layer, left - r["Sal_c"], body_lo, right + r["Sal_c"], body_hi)
        self.load_right = right + r["Sal_c"]
        pads = {}
        for k, x in enumerate(xs):
            c.box("PolyRes", x, body_lo, x + LOAD_WIDTH, body_hi)
            c.box("GatPoly", x, body_lo - head, x + LOAD_WIDTH, body_lo)
            c.box("GatPoly", x, body_hi, x + LOAD_WIDTH, body_hi + head)
            for end, sign in ((body_lo, -1), (body_hi, 1)):
                near = end + sign * r["Rppd_c"]
                far = near + sign * self.cont
                c.box("Cont", x + r["Cnt_d"], min(near, far), x + LOAD_WIDTH - r["Cnt_d"], max(near, far))
                pads[k, sign] = (x + inset, min(near, far) - r["M1_c1"], x + LOAD_WIDTH - inset,
                                 max(near, far) + r["M1_c1"])
                c.box("Metal1", *pads[k, sign])

        def join(a, b, sign):
            box_a, box_b = pads[a, sign], pads[b, sign]
            c.box("Metal1", min(box_a[0], box_b[0]), box_a[1], max(box_a[2], box_b[2]), box_a[3])

        half = self.t["rails"]["width"] / 2
        # Y_N load: VDD, segment 2 up, segment 1 down, segment 0 up
        x1, _, x2, top = pads[2, -1]
        c.box("Metal1", x1, top, x2, mid - half)
        join(2, 1, 1)
        join(1, 0, -1)
        # Y load: VDD, segment 3 down, segment 4 up, segment 5 down
        x1, bottom, x2, _ = pads[3, 1]
        c.box("Metal1", x1, mid + half, x2, bottom)
        join(3, 4, -1)
        join(4, 5, 1)
        self.load_ends = {"Y_N": (xs[0] + LOAD_WIDTH / 2, sum(pads[0, 1][1::2]) / 2),
                          "Y": (xs[-1] + LOAD_WIDTH / 2, sum(pads[len(xs) - 1, -1][1::2]) / 2)}

    def gap_verticals(self):
        r = self.r
        first = self.vbn_x + self.pad / 2 + r["Mn_b"] + self.metal2 / 2
        pitch = up(self.metal2 + r["Mn_b"], self.step)
        return {net: first + k * pitch for k, net in enumerate(GAP_NETS)}

    def wiring(self, low, top):
        low_strips, _ = low
        top_strips, _ = top
        c, r = self.c, self.r
        x_low, x_top = LOW_ACTIV_X, TOP_ACTIV_X
        vdd = self.t["rails"]["vdd"]
        rail_low = vdd - self.t["rails"]["width"] / 2
        gap = self.gap_verticals()
        middle_low, middle_top = x_low + TREE_WIDTH / 2, x_top + TREE_WIDTH / 2

        # Strips in the lower device column
        for net, y_list in low_strips.items():
            for y in y_list:
                if net == "n1" and y < vdd:
                    # Short strip near the VDD rail: a long one would need the wide-line spacing
                    x = LOW_VERTICALS["n1"]
                    for dx in (-self.cont_pitch / 2, self.cont_pitch / 2):
                        c.square("Cont", x + dx, y, self.cont)
                    end = self.cont_pitch / 2 + self.cont / 2 + r["M1_c1"]
                    c.box("Metal1", x - end, y - self.cont / 2, x + end, y + self.cont / 2)
                    continue
                left = right = None
                if net == "VSS":
                    left = self.t["pins"]["first_column"] - self.via_end
                    self.via1(self.t["pins"]["first_column"], y, metal2=False)
                if net in gap:
                    right = gap[net] + self.via_end
                if net == "m01":
                    right = middle_top
                self.strip_metal(x_low, y, left, right)

        # Strips in the top device column
        for net, y_list in top_strips.items():
            for y in y_list:
                left = None
                if net in gap:
                    left = gap[net] - self.via_end
                if net == "m01":
                    left = middle_low
                self.strip_metal(x_top, y, left, None)

        # Metal2 verticals over the lower column
        for net, x in LOW_VERTICALS.items():
            y_list = sorted(low_strips[net])
            if net == "n1":
                # The lower n1 via sits as close to the VDD rail as Metal1 spacing allows
                y_list[0] = rail_low - r["M1_b"] - self.via_pad / 2
            for y in y_list:
                self.via1(x, y)
            self.vertical(x, y_list[0], y_list[-1])

        # Metal2 verticals in the gap, joining the two columns
        for net, x in gap.items():
            y_list = sorted(low_strips[net] + top_strips[net])
            for y in y_list:
                self.via1(x, y)
            self.vertical(x, y_list[0], y_list[-1])

        # Outputs over the top column, with Metal1 links to their channel columns
        column_x = self.top_column_x()
        below = max(y for y in top_strips["Y_N"] if y < vdd)
        above = min(y for y in top_strips["Y_N"] if y > vdd)
        links = {
            "Y": below + self.cont / 2 + r["M1_e"] + self.via_pad / 2,
            "Y_N": min(above - self.cont / 2 - r["M1_e"] - self.via_pad / 2, above - self.via - r["V1_b"]),
        }
        for net, offset in TOP_VERTICALS.items():
            x = x_top + offset
            y_list = sorted(top_strips[net] + [links[net]])
            for y in y_list:
                self.via1(x, y)
            self.vertical(x, y_list[0], y_list[-1])
            end = column_x[net]
            c.box("Metal1", x - self.via_end, links[net] - self.via_pad / 2, end + self.via_end,
                  links[net] + self.via_pad / 2)
            self.via1(end, links[net], metal2=False)

        # Load ends to the output columns in Metal2
        half = self.metal2 / 2
        x, y = self.load_ends["Y_N"]
        self.via1(x, y, metal1=False, metal2=False)
        c.box("Metal2", column_x["Y_N"] - half, y - half, x + self.via_end, y + half)
        x, y = self.load_ends["Y"]
        self.via1(x, y, metal1=False)
        bottom = self.t["pins"]["edge_clearance"]
        c.box("Metal2", x - half, bottom, x + half, y)
        c.box("Metal2", column_x["Y"] - half, bottom, x + half, bottom + self.metal2)

    # VBN: Metal3 bars, strap and the via stack onto the tail's poly bar
    def bias_bars(self):
        c, r, t = self.c, self.r, self.t["vbn"]
        half = t["width"] / 2
        for y in t["centres"]:
            for layer in ("Metal3", "Metal3_pin"):
                c.box(layer, 0, y - half, self.width, y + half)
            c.text("Metal3_text", "VBN", self.width / 2, y)
        x, y = self.vbn_x, t["centres"][0]
        for layer in ("Metal3", "Metal3_pin"):
            c.box(layer, x - self.metal2 / 2, t["centres"][0] - half, x + self.metal2 / 2, t["centres"][1] + half)

        # Contact, Via1 and Via2 stacked, each metal pad large enough for its area rule
        c.square("Cont", x, y, self.cont)
        width = self.cont + 2 * r["M1_c1"]
        height = up(max(width, r["M1_d"] / width), self.step)
        c.box("Metal1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        c.square("Via1", x, y, self.via)
        width = self.pad
        height = up(max(width, r["Mn_d"] / width), self.step)
        c.box("Metal2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        c.square("Via2", x, y, r["Vn_a"])

    # Via1 sites and labels of one program
    def program(self, program):
        low_levels = {"bot", "mid0", "mid1"}
        for gate, column in program.gates.items():
            level = gate.split(".")[0]
            channel = self.low_channel if level in low_levels else self.top_channel
            if column not in channel:
                raise ValueError(f"{program.name}: {gate} cannot reach column {column}")
            self.c.square("Via1", channel[column], self.stubs[gate], self.via)
        for column in program.tied:
            channel = self.low_channel if column in self.low_channel else self.top_channel
            self.tie_high(channel[column])
        for column, port in program.labels.items():
            channel = self.low_channel if column in self.low_channel else self.top_channel
            self.c.text("Metal2_text", port, channel[column], self.t["rails"]["vdd"])


def side_clearance(width, load_right, rules, template):
    """Problem text when the load implants come too near a kit neighbour's pSD, else None."""
    edge = round(width - load_right, 6)
    least = round(rules["rules"]["EXTB_c"] + template["neighbour"]["psd_overhang"], 6)
    if edge < least:
        return f"the load implants end {edge:.3f} um from the cell's side, under {least:.3f} um"
    return None


def build(program, rules_path=None, template_path=None):
    rules, template = load_tables(rules_path, template_path)
    canvas = Canvas(program.name, rules["layers"], rules["rules"]["grid"])
    body = Body(canvas, rules, template)
    body.draw()
    body.program(program)
    problem = side_clearance(body.width, body.load_right, rules, template)
    if problem:
        raise ValueError(f"{program.name}: {problem}")
    return canvas
