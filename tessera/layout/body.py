# Universal body layout

import math

from tessera.layout.devices import Gate, Strip, round_up
from tessera.layout.draw import Canvas, load_tables
from tessera.layout.frame import Frame, side_clearance

# Device sizes (um)
TOP_WIDTH = 6.0
MIDDLE_WIDTH = 6.0
BOTTOM_WIDTH = 4.0
TREE_LENGTH = 0.13
TAIL_LENGTH = 0.5

# Tail resistor, one rppd segment between the tail's source and VSS, upright beside the tail
TAIL_RESISTOR_WIDTH = 0.5
TAIL_RESISTOR_LENGTH = 1.75
TAIL_RESISTOR_BOTTOM = 1.15

# Load resistors, each three rppd segments in series
LOAD_SEGMENTS = 3
LOAD_WIDTH = 0.5
LOAD_LENGTH = 4.6

# Lower column's Activ edge, the space from its right edge to the top column, and from the top
# column to the first column of its channel
LOW_ACTIV_X = 3.36
GAP_WIDTH = 1.76
CHANNEL_CLEARANCE = 0.56

# Programming columns of the two channels, left to right
LOW_COLUMNS = ["LO", "HI", "BOT_N", "BOT", "MID_N", "MID"]
TOP_COLUMNS = ["HI", "LO", "TOP0", "TOP0_N", "TOP1", "TOP1_N", "Y", "Y_N"]

# Metal2 verticals over the lower device column, and over the top one (offsets from its Activ)
LOW_VERTICALS = {"n0": 4.0, "n1": 4.48, "t": 4.96}
TOP_VERTICALS = {"Y": 0.48, "Y_N": 0.96}
# Nets that join the two device columns through verticals in the gap between them
GAP_NETS = ["m10", "m11", "m00"]


class Body(Frame):
    """The fixed transistor layout; a program adds its Via1 sites and labels."""

    def __init__(self, canvas, rules, template):
        super().__init__(canvas, rules, template, body_sites(rules, template))

    def top_column_x(self):
        first = self.column_x(top_first_site(self.template))
        pitch = self.template["pins"]["column_pitch"]
        return {name: first + k * pitch for k, name in enumerate(TOP_COLUMNS)}

    # Draw a channel of programming columns
    def channel(self, names, first_x):
        pitch = self.template["pins"]["column_pitch"]
        xs = {}
        for index, name in enumerate(names):
            x = first_x + index * pitch
            bottom = None
            if name == "Y_N":
                # Y_N starts above the Metal2 that brings the Y load under it
                bottom = self.template["pins"]["edge_clearance"] + self.metal2 + self.rules["Mn_b"]
            self.column(x, bottom)
            xs[name] = x
        return xs

    # Tie a column to the VDD rail with one Via1
    def tie_high(self, x):
        self.via1(x, self.template["rails"]["vdd"], metal1=False, metal2=False)

    # Tie LO to both VSS rails through a Metal1 tooth and a Via1
    def tie_low(self, x):
        clearance = self.template["pins"]["edge_clearance"]
        for rail in self.template["rails"]["vss"]:
            inner = 1 if rail == 0 else -1
            y = rail + inner * (clearance + self.rules["V1_c1"] + self.via / 2)
            self.canvas.square("Via1", x, y, self.via)
            tooth = y + inner * (self.via / 2 + self.rules["V1_c"])
            self.canvas.box("Metal1", x - self.via_end, min(rail, tooth), x + self.via_end, max(rail, tooth))

    def draw(self):
        self.frame()
        low = self.low_devices()
        top = self.top_devices()
        self.loads()
        self.tail_resistor(low[0]["ts"][0])
        self.wiring(low, top)
        self.bias_bars()
        self.bias_drop(self.vbn_x, self.vbn_y)
        self.low_channel = self.channel(LOW_COLUMNS, self.column_x(0))
        self.top_channel = self.channel(TOP_COLUMNS, self.column_x(top_first_site(self.template)))
        for channel in (self.low_channel, self.top_channel):
            self.tie_high(channel["HI"])
            self.tie_low(channel["LO"])

    # Draw the lower levels and the tail, stubs to the left channel
    def low_devices(self):
        rules, x0 = self.rules, LOW_ACTIV_X
        outer, inner = self.outer_strip, self.inner_strip
        # The tail fingers share the bottom pair's Activ, so resizing the bottom pair resizes the tail
        chain = [Strip("n0", outer, "low"), Gate("bot.0", TREE_LENGTH), Strip("t", inner),
                 Gate("tail.0", TAIL_LENGTH), Strip("ts", inner), Gate("tail.1", TAIL_LENGTH),
                 Strip("t", inner), Gate("bot.1", TREE_LENGTH), Strip("n1", outer, "high")]
        bottom = self.stack_bottom()
        strips, gates, _ = self.stack(x0, bottom, BOTTOM_WIDTH, chain)
        pair_height = 2 * outer + inner + 2 * TREE_LENGTH
        y = self.height - bottom - 2 * pair_height - rules["Act_b"]
        for net, middle in (("m0", "n0"), ("m1", "n1")):
            level = "mid" + net[1]
            pair = [Strip(net + "0", outer, "low"), Gate(level + ".0", TREE_LENGTH), Strip(middle, inner),
                    Gate(level + ".1", TREE_LENGTH), Strip(net + "1", outer, "high")]
            more, more_gates, y = self.stack(x0, y, MIDDLE_WIDTH, pair)
            y += rules["Act_b"]
            for key, values in more.items():
                strips.setdefault(key, []).extend(values)
            gates.update(more_gates)
        reach = self.column_x(0) - self.via_end
        for name in ("bot.0", "bot.1", "mid0.0", "mid0.1", "mid1.0", "mid1.1"):
            self.gate_stub(name, x0, -1, gates[name], reach)

        # Join the tail gates in a poly bar that takes VBN
        bar = x0 + BOTTOM_WIDTH + rules["Gat_c"]
        self.canvas.box("GatPoly", bar, gates["tail.0"] - TAIL_LENGTH / 2, bar + self.pad,
                        gates["tail.1"] + TAIL_LENGTH / 2)
        self.vbn_x = bar + self.pad / 2
        self.tail_gates = (gates["tail.0"], gates["tail.1"])
        return strips, gates

    # Draw the four top pairs, stubs to the right channel
    def top_devices(self):
        x0 = top_activ_x()
        outer, inner = self.outer_strip, self.inner_strip
        strips, gates = {}, {}
        y = self.stack_bottom()
        for low_pair, high_pair in ((0, 3), (1, 2)):
            lower, upper = f"top{low_pair}", f"top{high_pair}"
            items = [Strip("Y_N", outer, "low"), Gate(lower + ".pos", TREE_LENGTH), Strip(f"m{low_pair:02b}", inner),
                     Gate(lower + ".neg", TREE_LENGTH), Strip("Y", inner), Gate(upper + ".neg", TREE_LENGTH),
                     Strip(f"m{high_pair:02b}", inner), Gate(upper + ".pos", TREE_LENGTH), Strip("Y_N", outer, "high")]
            more, more_gates, end = self.stack(x0, y, TOP_WIDTH, items)
            for key, values in more.items():
                strips.setdefault(key, []).extend(values)
            gates.update(more_gates)
            y = self.height - end
        reach = self.top_column_x()[TOP_COLUMNS[-1]] + self.via_end
        for name, y in gates.items():
            self.gate_stub(name, x0 + TOP_WIDTH, 1, y, reach)
        return strips, gates

    # Draw the rppd loads at the right edge
    def loads(self):
        rules, canvas = self.rules, self.canvas
        mid = self.template["rails"]["vdd"]
        body_low, body_high = mid - LOAD_LENGTH / 2, mid + LOAD_LENGTH / 2
        pitch = self.rppd_pitch(LOAD_WIDTH)
        start = load_left(rules, self.template)
        xs = [start + k * pitch for k in range(2 * LOAD_SEGMENTS)]
        pads, self.load_right = self.rppd_segments(xs, LOAD_WIDTH, body_low, body_high)

        def join(a, b, sign):
            box_a, box_b = pads[a, sign], pads[b, sign]
            canvas.box("Metal1", min(box_a[0], box_b[0]), box_a[1], max(box_a[2], box_b[2]), box_a[3])

        half = self.template["rails"]["width"] / 2
        # Chain the Y_N load: VDD, segment 2 up, segment 1 down, segment 0 up
        x1, _, x2, top = pads[2, -1]
        canvas.box("Metal1", x1, top, x2, mid - half)
        join(2, 1, 1)
        join(1, 0, -1)
        # Chain the Y load: VDD, segment 3 down, segment 4 up, segment 5 down
        x1, bottom, x2, _ = pads[3, 1]
        canvas.box("Metal1", x1, mid + half, x2, bottom)
        join(3, 4, -1)
        join(4, 5, 1)
        self.load_ends = {"Y_N": (xs[0] + LOAD_WIDTH / 2, sum(pads[0, 1][1::2]) / 2),
                          "Y": (xs[-1] + LOAD_WIDTH / 2, sum(pads[len(xs) - 1, -1][1::2]) / 2)}

    # Draw the tail resistor and join it to the tail's source and the lower VSS rail
    def tail_resistor(self, source_y):
        rules, canvas = self.rules, self.canvas
        # The VBN contact moves to the top of the poly bar, so the source strip passes under its pad
        top_gate = self.tail_gates[1] + TAIL_LENGTH / 2
        self.vbn_y = round(top_gate - rules["Cnt_d"] - self.cont / 2, 6)
        pad_right = self.vbn_x + (self.cont + 2 * rules["M1_c1"]) / 2

        # Place the body clear of the VBN poly bar by a head and the poly spacing
        bar_right = self.vbn_x + self.pad / 2
        link = round_up(pad_right + rules["M1_b"], rules["grid"])
        x = round_up(max(bar_right + rules["Gat_b"], link + rules["M1_a"] + rules["M1_b"]), rules["grid"])
        bottom, top = TAIL_RESISTOR_BOTTOM, TAIL_RESISTOR_BOTTOM + TAIL_RESISTOR_LENGTH
        segment, _ = self.rppd_segments([x], TAIL_RESISTOR_WIDTH, bottom, top)
        pads = {sign: segment[0, sign] for sign in (-1, 1)}

        # Tie the lower head to the VSS rail
        x1, y1, x2, _ = pads[-1]
        canvas.box("Metal1", x1, 0, x2, y1)

        # Join the upper head to the source strip, round the VBN pad
        half = self.cont / 2
        canvas.box("Metal1", LOW_ACTIV_X + BOTTOM_WIDTH / 2, source_y - half, link + rules["M1_a"], source_y + half)
        canvas.box("Metal1", link, source_y - half, link + rules["M1_a"], pads[1][3])
        canvas.box("Metal1", link, pads[1][1], pads[1][2], pads[1][3])

    def gap_verticals(self):
        first = LOW_ACTIV_X + low_width() + self.rules["Gat_c"] + self.pad + self.rules["Mn_b"] + self.metal2 / 2
        pitch = round_up(self.metal2 + self.rules["Mn_b"], self.step)
        return {net: first + k * pitch for k, net in enumerate(GAP_NETS)}

    def wiring(self, low, top):
        low_strips, _ = low
        top_strips, _ = top
        canvas, rules = self.canvas, self.rules
        vdd = self.template["rails"]["vdd"]
        rail_low = vdd - self.template["rails"]["width"] / 2
        gap = self.gap_verticals()
        top_x = top_activ_x()
        middle_low, middle_top = LOW_ACTIV_X + MIDDLE_WIDTH / 2, top_x + TOP_WIDTH / 2

        # Contact the lower strips
        for net, y_list in low_strips.items():
            for y in y_list:
                if net == "n1" and y < vdd:
                    # Keep this strip short: a long one near the VDD rail would need the wide-line spacing
                    x = LOW_VERTICALS["n1"]
                    for dx in (-self.cont_pitch / 2, self.cont_pitch / 2):
                        canvas.square("Cont", x + dx, y, self.cont)
                    end = self.cont_pitch / 2 + self.cont / 2 + rules["M1_c1"]
                    canvas.box("Metal1", x - end, y - self.cont / 2, x + end, y + self.cont / 2)
                    continue
                left = right = None
                if net in gap:
                    right = gap[net] + self.via_end
                if net == "m01":
                    right = middle_top
                width = BOTTOM_WIDTH if y < vdd else MIDDLE_WIDTH
                self.strip_metal(LOW_ACTIV_X, width, y, left, right)

        # Contact the top strips
        for net, y_list in top_strips.items():
            for y in y_list:
                left = None
                if net in gap:
                    left = gap[net] - self.via_end
                if net == "m01":
                    left = middle_low
                self.strip_metal(top_x, TOP_WIDTH, y, left, None)

        # Join the lower strips in Metal2
        for net, x in LOW_VERTICALS.items():
            y_list = sorted(low_strips[net])
            if net == "n1":
                # The lower n1 via sits as close to the VDD rail as Metal1 spacing allows
                y_list[0] = rail_low - rules["M1_b"] - self.via_pad / 2
            for y in y_list:
                self.via1(x, y)
            self.vertical(x, y_list[0], y_list[-1])

        # Join the two device columns in Metal2
        for net, x in gap.items():
            y_list = sorted(low_strips[net] + top_strips[net])
            for y in y_list:
                self.via1(x, y)
            self.vertical(x, y_list[0], y_list[-1])

        # Run the outputs over the top column and link them to their columns
        column_x = self.top_column_x()
        below = max(y for y in top_strips["Y_N"] if y < vdd)
        above = min(y for y in top_strips["Y_N"] if y > vdd)
        links = {
            "Y": below + self.cont / 2 + rules["M1_e"] + self.via_pad / 2,
            "Y_N": min(above - self.cont / 2 - rules["M1_e"] - self.via_pad / 2, above - self.via - rules["V1_b"]),
        }
        for net, offset in TOP_VERTICALS.items():
            x = top_x + offset
            y_list = sorted(top_strips[net] + [links[net]])
            for y in y_list:
                self.via1(x, y)
            self.vertical(x, y_list[0], y_list[-1])
            end = column_x[net]
            canvas.box("Metal1", x - self.via_end, links[net] - self.via_pad / 2, end + self.via_end,
                       links[net] + self.via_pad / 2)
            self.via1(end, links[net], metal2=False)

        # Bring the load ends to the output columns
        half = self.metal2 / 2
        x, y = self.load_ends["Y_N"]
        self.via1(x, y, metal1=False, metal2=False)
        canvas.box("Metal2", column_x["Y_N"] - half, y - half, x + self.via_end, y + half)
        x, y = self.load_ends["Y"]
        self.via1(x, y, metal1=False)
        bottom = self.template["pins"]["edge_clearance"]
        canvas.box("Metal2", x - half, bottom, x + half, y)
        canvas.box("Metal2", column_x["Y"] - half, bottom, x + half, bottom + self.metal2)

    # Place the Via1 sites and labels of one program
    def program(self, program):
        low_levels = {"bot", "mid0", "mid1"}
        for gate, column in program.gates.items():
            level = gate.split(".")[0]
            channel = self.low_channel if level in low_levels else self.top_channel
            if column not in channel:
                raise ValueError(f"{program.name}: {gate} cannot reach column {column}")
            self.canvas.square("Via1", channel[column], self.stubs[gate], self.via)
        for column in program.tied:
            channel = self.low_channel if column in self.low_channel else self.top_channel
            self.tie_high(channel[column])
        for column, port in program.labels.items():
            channel = self.low_channel if column in self.low_channel else self.top_channel
            self.canvas.text("Metal2_text", port, channel[column], self.template["rails"]["vdd"])


def low_width():
    return max(BOTTOM_WIDTH, MIDDLE_WIDTH)


def top_activ_x():
    return round(LOW_ACTIV_X + low_width() + GAP_WIDTH, 6)


def top_first_site(template):
    pins = template["pins"]
    edge = top_activ_x() + TOP_WIDTH + CHANNEL_CLEARANCE
    return math.ceil(round((edge - pins["first_column"]) / pins["column_pitch"], 6))


def load_left(rules, template):
    pins = template["pins"]
    last = pins["first_column"] + (top_first_site(template) + len(TOP_COLUMNS) - 1) * pins["column_pitch"]
    via_end = rules["V1_a"] / 2 + rules["V1_c1"]
    inset = rules["Cnt_d"] - rules["M1_c1"]
    return round_up(last + via_end + rules["M1_b"] - inset, rules["grid"])


def load_right(rules):
    pitch = LOAD_WIDTH + max(rules["Gat_b"], rules["M1_b"] - 2 * (rules["Cnt_d"] - rules["M1_c1"]))
    return (2 * LOAD_SEGMENTS - 1) * pitch + LOAD_WIDTH + rules["Sal_c"]


def body_sites(rules, template):
    rules_table = rules["rules"]
    least = rules_table["EXTB_c"] + template["neighbour"]["psd_overhang"]
    edge = load_left(rules_table, template) + load_right(rules_table) + least
    return math.ceil(round(edge / template["frame"]["site_width"], 6))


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
