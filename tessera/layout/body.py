# Universal body layout

from dataclasses import dataclass

from tessera.layout.draw import Canvas, load_tables

SITES = 48

# Tree and tail devices, in um
TREE_WIDTH = 4.0
TREE_LENGTH = 0.13
TAIL_LENGTH = 0.5
TAIL_FINGERS = 2

# Load resistors: three rppd segments in series for each output
LOAD_SEGMENTS = 3
LOAD_WIDTH = 0.5
LOAD_LENGTH = 4.6
LOAD_PITCH = 0.72

# Activ left edges of the two device columns
LOW_ACTIV_X = 3.36
TOP_ACTIV_X = 9.6
RESISTOR_X = 17.94

# Metal2 columns of the two programming channels, left to right
LOW_COLUMNS = ["LO", "HI", "BOT_N", "BOT", "MID_N", "MID"]
TOP_COLUMNS = ["HI", "LO", "TOP0", "TOP0_N", "TOP1", "TOP1_N", "Y", "Y_N"]
TOP_FIRST_SITE = 29

# Metal2 verticals between and over the device columns
LOW_VERTICALS = {"n0": 4.0, "n1": 4.48, "t": 4.96}
GAP_VERTICALS = {"m10": 8.22, "m11": 8.70, "m00": 9.18}
TOP_VERTICALS = {"Y": 10.08, "Y_N": 10.56}
VBN_STACK_Y = 1.90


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
        self.r = rules["rules"]
        self.t = template
        self.height = template["frame"]["height"]
        self.width = SITES * template["frame"]["site_width"]
        self.stubs = {}

        # Derived figures
        r = self.r
        self.via = r["V1_a"]
        self.via_pad = self.via + 2 * r["V1_c"]
        self.via_end = self.via / 2 + r["V1_c1"]
        self.cont = r["Cnt_a"]
        self.cont_pitch = r["Cnt_a"] + r["Cnt_b"]
        self.pad = r["Cnt_a"] + 2 * r["Cnt_d"]
        self.outer_strip = r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"]
        self.inner_strip = r["Cnt_a"] + 2 * r["Cnt_f"]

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

    # Device stack with horizontal gates; returns strip and gate centre lines
    def stack(self, x0, y0, width, items):
        r = self.r
        y = y0
        strips, gates = [], []
        for item in items:
            if isinstance(item, Strip):
                strips.append((item, y, y + item.height))
            else:
                gates.append((item, y, y + item.length))
            y += item.height if isinstance(item, Strip) else item.length
        self.c.box("Activ", x0, y0, x0 + width, y)
        for gate, bottom, top in gates:
            self.c.box("GatPoly", x0 - r["Gat_c"], bottom, x0 + width + r["Gat_c"], top)
        centres = {}
        for strip, bottom, top in strips:
            if strip.contact == "low":
                yc = bottom + r["Cnt_c"] + self.cont / 2
            elif strip.contact == "high":
                yc = top - r["Cnt_c"] - self.cont / 2
            else:
                yc = (bottom + top) / 2
            centres.setdefault(strip.net, []).append(yc)
        gate_centres = {gate.name: (bottom + top) / 2 for gate, bottom, top in gates}
        return centres, gate_centres, y

    # Contacts and Metal1 along a strip
    def strip_metal(self, x1, x2, y, left=None, right=None):
        margin = 0.17
        span = x2 - x1 - 2 * margin
        count = int((span - self.cont) / 0.36) + 1
        used = self.cont + (count - 1) * 0.36
        start = x1 + margin + (span - used) / 2 + self.cont / 2
        for k in range(count):
            self.c.square("Cont", start + k * 0.36, y, self.cont)
        end = self.r["M1_c1"] + self.cont / 2
        lo = start - end if left is None else left
        hi = start + (count - 1) * 0.36 + end if right is None else right
        self.c.box("Metal1", lo, y - self.cont / 2, hi, y + self.cont / 2)

    def via1(self, x, y, metal1=True, metal2=True):
        self.c.square("Via1", x, y, self.via)
        if metal1:
            self.c.box("Metal1", x - self.via_end, y - self.via_pad / 2, x + self.via_end, y + self.via_pad / 2)
        if metal2:
            self.c.box("Metal2", x - 0.1, y - self.via_end, x + 0.1, y + self.via_end)

    def vertical(self, x, y1, y2):
        self.c.box("Metal2", x - 0.1, min(y1, y2) - self.via_end, x + 0.1, max(y1, y2) + self.via_end)

    # Gate pad on the Activ edge and its Metal1 stub towards a channel
    def gate_stub(self, name, edge, side, y, reach):
        r = self.r
        near = edge + side * r["Gat_d"]
        far = near + side * self.pad
        self.c.box("GatPoly", min(near, far), y - self.pad / 2, max(near, far), y + self.pad / 2)
        self.c.box("GatPoly", min(edge, near), y - TREE_LENGTH / 2, max(edge, near), y + TREE_LENGTH / 2)
        contact = edge + side * (r["Cnt_e"] + self.cont / 2)
        self.c.square("Cont", contact, y, self.cont)
        start = contact - side * (self.cont / 2 + r["M1_c1"])
        self.c.box("Metal1", min(start, reach), y - self.via_pad / 2, max(start, reach), y + self.via_pad / 2)
        self.stubs[name] = y

    # Metal2 programming columns with their pin markers
    def channel(self, names, first_x):
        pins = self.t["pins"]
        xs = {}
        for index, name in enumerate(names):
            x = first_x + index * pins["column_pitch"]
            # Y_N starts above the Metal2 that brings the Y load under it
            bottom = pins["edge_clearance"] + (0.41 if name == "Y_N" else 0)
            for layer in ("Metal2", "Metal2_pin"):
                self.c.box(layer, x - pins["column_width"] / 2, bottom, x + pins["column_width"] / 2,
                           self.height - pins["edge_clearance"])
            xs[name] = x
        return xs

    # Via1 on a rail for a tied column, teeth for LO
    def tie_high(self, x):
        self.via1(x, self.t["rails"]["vdd"], metal1=False, metal2=False)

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
        first_top = self.t["pins"]["first_column"] + TOP_FIRST_SITE * self.t["pins"]["column_pitch"]
        self.top_channel = self.channel(TOP_COLUMNS, first_top)
        for channel in (self.low_channel, self.top_channel):
            self.tie_high(channel["HI"])
            self.tie_low(channel["LO"])

    # Lowest Activ edge: clear of the tap's pSD, and its strip's Metal1 clear of the VSS rail
    def stack_bottom(self):
        r, t = self.r, self.t
        return max(t["taps"]["substrate_psd_half"] + r["pSD_d"], t["rails"]["width"] / 2 + r["M1_e"] - r["Cnt_c"])

    # Lower levels and tail, stubs to the left channel
    def low_devices(self):
        x0 = LOW_ACTIV_X
        outer, inner = self.outer_strip, self.inner_strip
        chain = [Strip("n0", outer, "low"), Gate("bot.0", TREE_LENGTH), Strip("t", inner),
                 Gate("tail.0", TAIL_LENGTH), Strip("VSS", inner), Gate("tail.1", TAIL_LENGTH),
                 Strip("t", inner), Gate("bot.1", TREE_LENGTH), Strip("n1", outer, "high")]
        bottom = self.stack_bottom()
        strips, gates, _ = self.stack(x0, bottom, TREE_WIDTH, chain)
        pairs = [Strip("m00", outer, "low"), Gate("mid0.0", TREE_LENGTH), Strip("n0", inner),
                 Gate("mid0.1", TREE_LENGTH), Strip("m01", outer, "high")]
        upper = self.height - bottom - 2 * (2 * outer + inner + 2 * TREE_LENGTH) - self.r["Act_b"]
        more, more_gates, end = self.stack(x0, upper, TREE_WIDTH, pairs)
        pairs = [Strip("m10", outer, "low"), Gate("mid1.0", TREE_LENGTH), Strip("n1", inner),
                 Gate("mid1.1", TREE_LENGTH), Strip("m11", outer, "high")]
        rest, rest_gates, _ = self.stack(x0, end + self.r["Act_b"], TREE_WIDTH, pairs)
        for table in (more, rest):
            for net, ys in table.items():
                strips.setdefault(net, []).extend(ys)
        gates.update(more_gates)
        gates.update(rest_gates)
        reach = self.t["pins"]["first_column"] - self.via_end
        for name in ("bot.0", "bot.1", "mid0.0", "mid0.1", "mid1.0", "mid1.1"):
            self.gate_stub(name, x0, -1, gates[name], reach)

        # Tail gates join in a poly bar that takes VBN
        r = self.r
        edge = x0 + TREE_WIDTH
        bar = edge + r["Gat_c"]
        self.c.box("GatPoly", bar, gates["tail.0"] - TAIL_LENGTH / 2, bar + self.pad,
                   gates["tail.1"] + TAIL_LENGTH / 2)
        self.vbn_x = bar + self.pad / 2
        self.c.square("Cont", self.vbn_x, VBN_STACK_Y, self.cont)
        self.c.box("Metal1", bar + 0.02, VBN_STACK_Y - 0.18, bar + self.pad - 0.02, VBN_STACK_Y + 0.18)
        return strips, gates

    # Top level: four pairs, stubs to the right channel
    def top_devices(self):
        x0 = TOP_ACTIV_X
        outer, inner = self.outer_strip, self.inner_strip
        bottom = self.stack_bottom()
        lower = [Strip("Y_N", outer, "low"), Gate("top0.pos", TREE_LENGTH), Strip("m00", inner),
                 Gate("top0.neg", TREE_LENGTH), Strip("Y", inner), Gate("top3.neg", TREE_LENGTH),
                 Strip("m11", inner), Gate("top3.pos", TREE_LENGTH), Strip("Y_N", outer, "high")]
        strips, gates, end = self.stack(x0, bottom, TREE_WIDTH, lower)
        upper = [Strip("Y_N", outer, "low"), Gate("top1.pos", TREE_LENGTH), Strip("m01", inner),
                 Gate("top1.neg", TREE_LENGTH), Strip("Y", inner), Gate("top2.neg", TREE_LENGTH),
                 Strip("m10", inner), Gate("top2.pos", TREE_LENGTH), Strip("Y_N", outer, "high")]
        more, more_gates, _ = self.stack(x0, self.height - end, TREE_WIDTH, upper)
        for net, ys in more.items():
            strips.setdefault(net, []).extend(ys)
        gates.update(more_gates)
        first_top = self.t["pins"]["first_column"] + TOP_FIRST_SITE * self.t["pins"]["column_pitch"]
        reach = first_top + (len(TOP_COLUMNS) - 1) * self.t["pins"]["column_pitch"] + self.via_end
        for name, y in gates.items():
            self.gate_stub(name, x0 + TREE_WIDTH, 1, y, reach)
        return strips, gates

    # rppd loads at the right edge, each three segments in series
    def loads(self):
        r, c = self.r, self.c
        mid = self.t["rails"]["vdd"]
        body_lo, body_hi = mid - LOAD_LENGTH / 2, mid + LOAD_LENGTH / 2
        head = r["Rppd_c"] + self.cont + r["Cnt_d"]
        xs = [RESISTOR_X + k * LOAD_PITCH for k in range(2 * LOAD_SEGMENTS)]
        left, right = xs[0], xs[-1] + LOAD_WIDTH
        implant = head + r["Rppd_b"]
        c.box("pSD", left - r["Rppd_b"], body_lo - implant, right + r["Rppd_b"], body_hi + implant)
        c.box("EXTBlock", left - r["Rppd_b"], body_lo - implant, right + r["Rppd_b"], body_hi + implant)
        c.box("EXTBlock", left - r["Sal_c"], body_lo, right + r["Sal_c"], body_hi)
        c.box("SalBlock", left - r["Sal_c"], body_lo, right + r["Sal_c"], body_hi)
        pads = {}
        for k, x in enumerate(xs):
            c.box("PolyRes", x, body_lo, x + LOAD_WIDTH, body_hi)
            c.box("GatPoly", x, body_lo - head, x + LOAD_WIDTH, body_lo)
            c.box("GatPoly", x, body_hi, x + LOAD_WIDTH, body_hi + head)
            for end, sign in ((body_lo, -1), (body_hi, 1)):
                y1 = end + sign * r["Rppd_c"]
                y2 = y1 + sign * self.cont
                c.box("Cont", x + r["Cnt_d"], min(y1, y2), x + LOAD_WIDTH - r["Cnt_d"], max(y1, y2))
                outer = end + sign * head
                inner = end + sign * (head - 0.3)
                pads[k, sign] = (x + 0.02, min(outer, inner), x + LOAD_WIDTH - 0.02, max(outer, inner))

        def join(a, b, sign):
            box_a, box_b = pads[a, sign], pads[b, sign]
            c.box("Metal1", min(box_a[0], box_b[0]), box_a[1], max(box_a[2], box_b[2]), box_a[3])

        half = self.t["rails"]["width"] / 2
        for k, sign in pads:
            c.box("Metal1", *pads[k, sign])
        # Y_N load: VDD, s2 (up), s1 (down), s0 (up)
        x1, y1, x2, y2 = pads[2, -1]
        c.box("Metal1", x1, y2 - 0.01, x2, mid - half + 0.01)
        join(2, 1, 1)
        join(1, 0, -1)
        # Y load: VDD, s3 (down), s4 (up), s5 (down)
        x1, y1, x2, y2 = pads[3, 1]
        c.box("Metal1", x1, mid + half - 0.01, x2, y1 + 0.01)
        join(3, 4, -1)
        join(4, 5, 1)
        self.load_ends = {"Y_N": (xs[0] + LOAD_WIDTH / 2, sum(pads[0, 1][1::2]) / 2),
                          "Y": (xs[5] + LOAD_WIDTH / 2, sum(pads[5, -1][1::2]) / 2)}

    def wiring(self, low, top):
        low_strips, _ = low
        top_strips, _ = top
        c = self.c
        x_low, x_top = LOW_ACTIV_X, TOP_ACTIV_X
        low_right = x_low + TREE_WIDTH
        top_right = x_top + TREE_WIDTH

        def ys(table, net):
            return sorted(table[net])

        # Strips in the lower device column
        for net, y_list in low_strips.items():
            for y in y_list:
                if net == "n1" and y < self.t["rails"]["vdd"]:
                    # Keep this strip short: it sits near the VDD rail
                    x = LOW_VERTICALS["n1"]
                    for dx in (-0.17, 0.17):
                        c.square("Cont", x + dx, y, self.cont)
                    c.box("Metal1", x - 0.3, y - self.cont / 2, x + 0.3, y + self.cont / 2)
                    continue
                left = right = None
                if net == "VSS":
                    left = self.t["pins"]["first_column"] - self.via_end
                    c.box("Metal1", left, y - self.via_pad / 2, x_low + 0.2, y + self.via_pad / 2)
                    self.via1(self.t["pins"]["first_column"], y, metal2=False)
                if net in GAP_VERTICALS:
                    right = GAP_VERTICALS[net] + self.via_end
                if net == "m01":
                    right = x_top + 0.2
                self.strip_metal(x_low, low_right, y, left, right)

        # Strips in the top device column
        for net, y_list in top_strips.items():
            for y in y_list:
                left = None
                if net in GAP_VERTICALS:
                    left = GAP_VERTICALS[net] - self.via_end
                if net == "m01":
                    left = low_right - 0.2
                self.strip_metal(x_top, top_right, y, left, None)

        # Metal2 verticals over the lower column
        for net, x in LOW_VERTICALS.items():
            y_list = ys(low_strips, net)
            for y in y_list:
                if net == "n1" and y < self.t["rails"]["vdd"]:
                    # Via pad as close to the VDD rail as Metal1 spacing allows
                    rail = self.t["rails"]["vdd"] - self.t["rails"]["width"] / 2
                    y_list = [rail - self.r["M1_b"] - self.via_pad / 2] + y_list[1:]
                    break
            for y in y_list:
                self.via1(x, y)
            self.vertical(x, y_list[0], y_list[-1])

        # Metal2 verticals in the gap, joining the two columns
        for net, x in GAP_VERTICALS.items():
            y_list = sorted(low_strips[net] + top_strips[net])
            for y in y_list:
                self.via1(x, y)
            self.vertical(x, y_list[0], y_list[-1])

        # Outputs over the top column, with links to their channel columns
        first_top = self.t["pins"]["first_column"] + TOP_FIRST_SITE * self.t["pins"]["column_pitch"]
        pitch = self.t["pins"]["column_pitch"]
        column_x = {name: first_top + k * pitch for k, name in enumerate(TOP_COLUMNS)}
        links = {"Y": 2.98, "Y_N": 4.58}
        for net, x in TOP_VERTICALS.items():
            y_list = ys(top_strips, net)
            link = links[net]
            for y in y_list + [link]:
                self.via1(x, y)
            self.vertical(x, min(y_list + [link]), max(y_list + [link]))
            end = column_x[net]
            c.box("Metal1", x - self.via_end, link - self.via_pad / 2, end + self.via_end, link + self.via_pad / 2)
            self.via1(end, link, metal2=False)

        # Load ends to the output columns in Metal2
        x, y = self.load_ends["Y_N"]
        self.via1(x, y, metal2=False)
        c.box("Metal2", column_x["Y_N"] - 0.1, y - 0.1, x + self.via_end, y + 0.1)
        x, y = self.load_ends["Y"]
        self.via1(x, y, metal2=False)
        bottom = self.t["pins"]["edge_clearance"]
        c.box("Metal2", x - 0.1, bottom, x + 0.1, y + self.via_end)
        c.box("Metal2", column_x["Y"] - 0.1, bottom, x + 0.1, bottom + 0.2)

    # VBN: Metal3 bars, strap and the via stack onto the tail's poly bar
    def bias_bars(self):
        c, t = self.c, self.t["vbn"]
        half = t["width"] / 2
        for y in t["centres"]:
            c.box("Metal3", 0, y - half, self.width, y + half)
            c.box("Metal3_pin", 0, y - half, self.width, y + half)
            c.text("Metal3_text", "VBN", self.width / 2, y)
        x = self.vbn_x
        c.box("Metal3", x - 0.1, t["centres"][0] - half, x + 0.1, t["centres"][1] + half)
        c.box("Metal3_pin", x - 0.1, t["centres"][0] - half, x + 0.1, t["centres"][1] + half)
        c.square("Via1", x, VBN_STACK_Y, self.via)
        c.box("Metal2", x - 0.15, VBN_STACK_Y - 0.26, x + 0.15, VBN_STACK_Y + 0.26)
        c.square("Via2", x, VBN_STACK_Y, self.via)

    # Via1 sites and labels of one program
    def program(self, program):
        low_levels = {"bot", "mid0", "mid1"}
        for gate, column in program.gates.items():
            level = gate.split(".")[0]
            channel = self.low_channel if level in low_levels else self.top_channel
            if column not in channel:
                raise ValueError(f"{program.name}: {gate} cannot reach column {column}")
            x = channel[column]
            self.c.square("Via1", x, self.stubs[gate], self.via)
        for column in program.tied:
            channel = self.low_channel if column in self.low_channel else self.top_channel
            self.tie_high(channel[column])
        for column, port in program.labels.items():
            channel = self.low_channel if column in self.low_channel else self.top_channel
            self.c.text("Metal2_text", port, channel[column], self.t["rails"]["vdd"])


def build(program, rules_path=None, template_path=None):
    rules, template = load_tables(rules_path, template_path)
    canvas = Canvas(program.name, rules["layers"])
    body = Body(canvas, rules, template)
    body.draw()
    body.program(program)
    return canvas
