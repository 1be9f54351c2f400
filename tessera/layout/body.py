# Universal body layout

import math

from tessera.layout.devices import Gate, Strip, round_up
from tessera.layout.draw import Canvas, load_tables
from tessera.layout.frame import Frame, side_clearance
from tessera.programs import level_columns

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

# Site of the first programming column over the lower-level devices
LOW_FIRST_SITE = 1

# Programming columns over the lower-level devices, split at the VDD rail (lower half, upper half)
# HI comes first, so that it shields the inputs from the VBN drop beside it
LOW_COLUMNS = [("HI", "HI"), ("MID", "BOT"), ("LO", "LO"), ("MID_N", "BOT_N")]
# Programming columns over the top-level devices, full height, no complement beside its own
TOP_COLUMNS = ["TOP0", "TOP1", "Y", "HI", "TOP0_N", "TOP1_N", "Y_N", "LO"]

# Bottom branch of each island row, from the VSS rail inwards
# Two-input functions steer through branch 0 only, so its islands sit beside the VDD rail, where the
# verticals that join their middle nodes across the rail are shortest.
ROW_BRANCHES = [1, 0]
# Branch 0's rows are turned over, so that top0, the hold pair of tessera_latch_1, lies away from the
# output bands and only top1 and top3 run beside them.
TURNED_BRANCHES = {0}

# Contacts of the shared middle-to-top strips start this far into the lower-level Activ
MIDDLE_DRAIN_CONTACTS = 1.0
# Metal2 verticals of the tail stack's strips, in the order they leave the programming columns
# The quiet tail node runs between the two bottom drains
TAIL_VERTICALS = ["n0", "t", "n1"]
# Metal2 verticals that join the middle-to-top strips of both halves, left to right
SHARED_VERTICALS = ["m00", "m10", "m01", "m11"]

# Length of every pin shape, three Metal3 pitches, so that at least two tracks cross it wherever the cell sits
PIN_LENGTH = 1.44


class Body(Frame):
    """The fixed transistor layout; a program adds its Via1 sites and labels."""

    def __init__(self, canvas, rules, template):
        super().__init__(canvas, rules, template, body_sites(rules, template))
        self.middle = template["rails"]["vdd"]

    def mirror(self, y):
        return round(self.height - y, 6)

    def draw(self):
        self.frame()
        self.place()
        self.low_devices()
        self.top_devices()
        self.tail_resistor()
        self.loads()
        self.wiring()
        self.columns()
        self.bias_bars()
        self.bias_drop(self.vbn_x, self.vbn_y, narrow=True, via_x=self.vbn_via_x, join="Metal2")

    # Place the device columns and the verticals between them
    def place(self):
        rules = self.rules
        self.low_x = low_activ_x(rules, self.template)
        self.top_x = top_activ_x(rules, self.template)
        self.top_first = top_first_site(rules, self.template)
        self.low_reach = self.column_x(LOW_FIRST_SITE + len(LOW_COLUMNS) - 1) + self.via_end
        self.top_reach = self.column_x(self.top_first) - self.via_end
        # Strips start a Metal1 space clear of the stub ends
        self.low_metal = round(self.low_reach + rules["M1_b"], 6)
        self.output_x = round(self.top_reach - rules["M1_b"] - self.via_end, 6)

        # Island rows: two in each half, the upper half mirrored
        outer, inner = self.outer_strip, self.inner_strip
        self.island = 2 * outer + inner + 2 * TREE_LENGTH
        bottom = self.stack_bottom()
        self.rows = [bottom, round(bottom + self.island + rules["Act_b"], 6)]
        self.band = round(bottom + self.island + rules["Act_b"] / 2, 6)

    def island_items(self, low, gate_low, middle, gate_high, high):
        return [Strip(low, self.outer_strip, "low"), Gate(gate_low, TREE_LENGTH), Strip(middle, self.inner_strip),
                Gate(gate_high, TREE_LENGTH), Strip(high, self.outer_strip, "high")]

    def merge(self, found, more):
        for key, values in more.items():
            found.setdefault(key, []).extend(values)

    # Draw the middle pairs in the lower half and the bottom pair and tail in the upper half
    def low_devices(self):
        rules, x0 = self.rules, self.low_x
        strips, gates = {}, {}
        for index, y in zip(ROW_BRANCHES, self.rows):
            net = f"m{index}"
            ends = [(net + "0", f"mid{index}.0"), (net + "1", f"mid{index}.1")]
            if index in TURNED_BRANCHES:
                ends.reverse()
            (low, gate_low), (high, gate_high) = ends
            items = self.island_items(low, gate_low, f"n{index}", gate_high, high)
            more, more_gates, _ = self.stack(x0, y, MIDDLE_WIDTH, items)
            self.merge(strips, more)
            gates.update(more_gates)
        self.middle_strips = strips

        # The tail fingers sit between the bottom pair's gates, so no bottom stub runs beside its complement
        outer, inner = self.outer_strip, self.inner_strip
        chain = [Strip("n1", outer, "low"), Gate("bot.1", TREE_LENGTH), Strip("t", inner),
                 Gate("tail.1", TAIL_LENGTH), Strip("ts", inner), Gate("tail.0", TAIL_LENGTH), Strip("t", inner),
                 Gate("bot.0", TREE_LENGTH), Strip("n0", outer, "high")]
        height = sum(item.height if isinstance(item, Strip) else item.length for item in chain)
        chain_strips, chain_gates, _ = self.stack(x0, self.mirror(self.stack_bottom()) - height, BOTTOM_WIDTH, chain)
        gates.update(chain_gates)
        self.tail_strips = chain_strips

        for name in ("bot.0", "bot.1", "mid0.0", "mid0.1", "mid1.0", "mid1.1"):
            self.gate_stub(name, x0, -1, gates[name], self.low_reach)

        # Join the tail gates in a poly bar on the pad side and take VBN at its middle
        near = x0 - rules["Gat_d"]
        self.canvas.box("GatPoly", near - self.pad, gates["tail.1"] - TAIL_LENGTH / 2, near,
                        gates["tail.0"] + TAIL_LENGTH / 2)
        self.vbn_x = near - self.pad / 2
        self.vbn_y = chain_strips["ts"][0]
        # Stack the vias beside the contact, so that their Metal2 keeps its space from the first column
        column_left = self.column_x(LOW_FIRST_SITE) - self.template["pins"]["column_width"] / 2
        self.vbn_via_x = min(self.vbn_x, round(column_left - rules["Mn_b"] - self.metal2 / 2, 6))

    # Draw the top pairs, the Y drains in the lower half and the Y_N drains in the upper half
    def top_devices(self):
        x0 = self.top_x
        strips, gates = {}, {}
        for index, y in zip(ROW_BRANCHES, self.rows):
            low, high = f"m{index}0", f"m{index}1"
            pair_low, pair_high = f"top{2 * index}", f"top{2 * index + 1}"
            if index in TURNED_BRANCHES:
                low, high, pair_low, pair_high = high, low, pair_high, pair_low
            items = self.island_items(low, pair_low + ".neg", "Y", pair_high + ".neg", high)
            more, more_gates, _ = self.stack(x0, y, TOP_WIDTH, items)
            self.merge(strips, more)
            gates.update(more_gates)

            mirrored = self.island_items(high, pair_high + ".pos", "Y_N", pair_low + ".pos", low)
            more, more_gates, _ = self.stack(x0, self.mirror(y + self.island), TOP_WIDTH, mirrored)
            self.merge(strips, more)
            gates.update(more_gates)
        self.top_strips = strips
        for name, y in gates.items():
            self.gate_stub(name, x0 + TOP_WIDTH, 1, y, self.top_reach)
        self.top_pad_right = x0 + TOP_WIDTH + self.rules["Gat_d"] + self.pad

    # Draw the tail resistor beside the tail stack, its upper head on the VSS rail
    def tail_resistor(self):
        rules, canvas = self.rules, self.canvas
        # Keep the salicide block its space from the tail stack's gate ends
        x = round(self.low_x + BOTTOM_WIDTH + rules["Gat_c"] + rules["Sal_d"] + rules["Sal_c"], 6)
        top = self.mirror(TAIL_RESISTOR_BOTTOM)
        segment, _ = self.rppd_segments([x], TAIL_RESISTOR_WIDTH, top - TAIL_RESISTOR_LENGTH, top)
        lower, upper = segment[0, -1], segment[0, 1]
        rail = self.height - self.template["rails"]["width"] / 2
        canvas.box("Metal1", upper[0], upper[3], upper[2], rail)

        # Bring the tail source out to the lower head
        source = self.tail_strips["ts"][0]
        half = self.cont / 2
        canvas.box("Metal1", lower[0], lower[1], lower[2], source + half)
        canvas.box("Metal1", self.low_x + BOTTOM_WIDTH / 2, source - half, lower[2], source + half)
        self.tail_resistor_right = lower[2]

    # Draw the rppd loads at the right edge
    def loads(self):
        rules, canvas = self.rules, self.canvas
        body_low, body_high = self.middle - LOAD_LENGTH / 2, self.middle + LOAD_LENGTH / 2
        pitch = self.rppd_pitch(LOAD_WIDTH)
        start = load_left(rules, self.template)
        xs = [start + k * pitch for k in range(2 * LOAD_SEGMENTS)]
        pads, self.load_right = self.rppd_segments(xs, LOAD_WIDTH, body_low, body_high)

        def join(a, b, sign):
            box_a, box_b = pads[a, sign], pads[b, sign]
            canvas.box("Metal1", min(box_a[0], box_b[0]), box_a[1], max(box_a[2], box_b[2]), box_a[3])

        # Chain the Y load: segment 0 up from its free lower head, 1 down, 2 up to VDD
        half = self.template["rails"]["width"] / 2
        join(0, 1, 1)
        join(1, 2, -1)
        x1, _, x2, top = pads[2, 1]
        canvas.box("Metal1", x1, self.middle + half, x2, top)
        # Chain the Y_N load: segment 3 down from its free upper head, 4 up, 5 down to VDD
        join(3, 4, -1)
        join(4, 5, 1)
        x1, bottom, x2, _ = pads[5, -1]
        canvas.box("Metal1", x1, bottom, x2, self.middle - half)
        self.load_ends = {"Y": pads[0, -1], "Y_N": pads[3, 1]}

    # Contact a strip between two x and cover the span with Metal1
    def contacts(self, y, x1, x2, first, last):
        span = last - first
        count = int(round((span - self.cont) / self.cont_pitch, 6)) + 1
        if count < 1:
            raise ValueError(f"no room for a contact between {first} and {last} um")
        used = self.cont + (count - 1) * self.cont_pitch
        slack = math.floor(round((span - used) / 2 / self.step, 6)) * self.step
        start = first + slack + self.cont / 2
        for k in range(count):
            self.canvas.square("Cont", round(start + k * self.cont_pitch, 6), y, self.cont)
        self.canvas.box("Metal1", x1, y - self.cont / 2, x2, y + self.cont / 2)

    def verticals(self):
        rules, pitch = self.rules, round_up(self.metal2 + self.rules["Mn_b"], self.step)
        first = round_up(self.low_metal + self.via_end, self.step)
        xs = {net: first + k * pitch for k, net in enumerate(TAIL_VERTICALS)}
        start = round_up(self.tail_resistor_right + rules["M1_b"] + self.via_end, self.step)
        xs.update({net: start + k * pitch for k, net in enumerate(SHARED_VERTICALS)})
        xs["Y"] = xs["Y_N"] = self.output_x
        return xs

    def wiring(self):
        rules, canvas = self.rules, self.canvas
        xs = self.verticals()
        inset, end = rules["Cnt_c"], rules["M1_c1"]
        low_right = self.low_x + MIDDLE_WIDTH - inset
        tail_right = self.low_x + BOTTOM_WIDTH - inset
        top_left = self.top_x + inset
        shared_end = round(self.output_x - self.via_end - rules["M1_b"], 6)

        # Contact the middle sources and the tail stack
        for net in ("n0", "n1"):
            for y in self.middle_strips[net]:
                self.contacts(y, self.low_metal, low_right + end, self.low_metal + end, low_right)
        for net, y_list in self.tail_strips.items():
            for y in y_list:
                if net == "n1":
                    # Keep this strip short: a long one beside the VDD rail would need the wide-line spacing
                    x = xs["n1"]
                    self.contacts(y, x - self.via_end, x + self.via_end + self.cont_pitch,
                                  x - self.via_end + end, x + self.via_end + self.cont_pitch - end)
                    continue
                right = tail_right + end
                self.contacts(y, self.low_metal, right, self.low_metal + end, tail_right)

        # Contact the middle-to-top strips at the facing ends and join them across the gap
        middle_start = self.low_x + MIDDLE_WIDTH - MIDDLE_DRAIN_CONTACTS
        for net in SHARED_VERTICALS:
            for y in self.middle_strips[net]:
                self.contacts(y, middle_start - end, shared_end, middle_start, low_right)
                self.contacts(y, middle_start - end, shared_end, top_left, shared_end - end)
            for y in self.top_strips[net]:
                if y > self.middle:
                    self.contacts(y, xs[net] - self.via_end, shared_end, top_left, shared_end - end)

        # Contact the output drains up to their verticals
        for net in ("Y", "Y_N"):
            for y in self.top_strips[net]:
                self.contacts(y, top_left - end, self.output_x + self.via_end, top_left,
                              self.output_x + self.via_end - end)

        # Join the strips in Metal2
        rail_high = self.middle + self.template["rails"]["width"] / 2
        for net in TAIL_VERTICALS + SHARED_VERTICALS:
            y_list = sorted(self.middle_strips.get(net, []) + self.tail_strips.get(net, [])
                            + [y for y in self.top_strips.get(net, []) if y > self.middle])
            if net == "n1":
                # The upper n1 via sits as close to the VDD rail as Metal1 spacing allows
                y_list = [y if y < self.middle else rail_high + rules["M1_b"] + self.via_pad / 2 for y in y_list]
            for y in y_list:
                self.via1(xs[net], y)
            self.vertical(xs[net], y_list[0], y_list[-1])

        # Join each output's drains to the band between its islands
        bands = {"Y": self.band, "Y_N": self.mirror(self.band)}
        for net, band in bands.items():
            y_list = sorted(self.top_strips[net] + [band])
            for y in y_list:
                self.via1(self.output_x, y)
            self.vertical(self.output_x, y_list[0], y_list[-1])

        # Run the outputs along their bands to the loads
        half = self.via_pad / 2
        y_end = self.load_ends["Y"]
        canvas.box("Metal1", self.output_x - self.via_end, self.band - half, y_end[2], self.band + half)
        canvas.box("Metal1", y_end[0], y_end[1], y_end[2], self.band + half)
        # Climb to Metal2 over the first load segment, because the Y load's VDD link crosses the upper band
        band = bands["Y_N"]
        hop = (y_end[0] + y_end[2]) / 2
        canvas.box("Metal1", self.output_x - self.via_end, band - half, hop + self.via_end, band + half)
        self.via1(hop, band, metal1=False)
        end = self.load_ends["Y_N"]
        x = (end[0] + end[2]) / 2
        y = (end[1] + end[3]) / 2
        self.via1(x, y, metal1=False)
        canvas.box("Metal2", hop - self.via_end, band - self.metal2 / 2, x + self.metal2 / 2, band + self.metal2 / 2)
        canvas.box("Metal2", x - self.metal2 / 2, band - self.metal2 / 2, x + self.metal2 / 2, y + self.via_end)
        self.output_bands = bands

    def top_column_x(self):
        return {name: self.column_x(self.top_first + k) for k, name in enumerate(TOP_COLUMNS)}

    def low_column_x(self):
        xs = {}
        for k, names in enumerate(LOW_COLUMNS):
            for name in names:
                xs[name] = self.column_x(LOW_FIRST_SITE + k)
        return xs

    # Draw the programming columns, their pin shapes and fixed ties
    def columns(self):
        pins = self.template["pins"]
        top_edge = self.height - pins["edge_clearance"]
        split = self.rules["Mn_b"] / 2
        self.pin_spans = {}
        for k, (lower, upper) in enumerate(LOW_COLUMNS):
            x = self.column_x(LOW_FIRST_SITE + k)
            if lower == upper:
                self.pin_column(x, pins["edge_clearance"], top_edge, self.middle)
                self.pin_spans[lower] = self.middle
                continue
            lower_top = round(self.middle - split, 6)
            self.pin_column(x, pins["edge_clearance"], lower_top, self.half_pin(lower_top, -1))
            self.pin_column(x, self.mirror(lower_top), top_edge, self.half_pin(self.mirror(lower_top), 1))
            self.pin_spans[lower] = self.half_pin(lower_top, -1)
            self.pin_spans[upper] = self.half_pin(self.mirror(lower_top), 1)
        for name, x in self.top_column_x().items():
            self.pin_column(x, pins["edge_clearance"], top_edge, self.middle)
            self.pin_spans[name] = self.middle

        # Tie HI and LO, and link the output columns to their bands
        for name, x in self.low_column_x().items():
            if name == "HI":
                self.tie_high(x)
            if name == "LO":
                self.tie_low(x, both=True)
        top = self.top_column_x()
        self.tie_high(top["HI"])
        self.tie_low(top["LO"], both=True)
        for net, band in self.output_bands.items():
            self.via1(top[net], band, metal1=False, metal2=False)

        # Draw the teeth that split columns may be tied to, each at the VSS rail of its own half
        self.split_rails = {}
        for lower, upper in LOW_COLUMNS:
            if lower != upper:
                self.split_rails.update({lower: 0, upper: self.height})
        for name, rail in self.split_rails.items():
            self.tooth(self.low_column_x()[name], rail)

    # Centre of the pin shape at the rail end of a half column that ends at y
    def half_pin(self, end, direction):
        return round(end + direction * PIN_LENGTH / 2, 6)

    def pin_column(self, x, bottom, top, pin_centre):
        half = self.template["pins"]["column_width"] / 2
        self.canvas.box("Metal2", x - half, bottom, x + half, top)
        self.canvas.box("Metal2_pin", x - half, pin_centre - PIN_LENGTH / 2, x + half, pin_centre + PIN_LENGTH / 2)

    # Tie a column to the VDD rail with one Via1
    def tie_high(self, x):
        self.via1(x, self.middle, metal1=False, metal2=False)

    # Draw a Metal1 tooth from a VSS rail to a Via1 site, and return the site
    def tooth(self, x, rail):
        inner = 1 if rail == 0 else -1
        clearance = self.template["pins"]["edge_clearance"]
        y = rail + inner * (clearance + self.rules["V1_c1"] + self.via / 2)
        edge = y + inner * (self.via / 2 + self.rules["V1_c"])
        self.canvas.box("Metal1", x - self.via_end, min(rail, edge), x + self.via_end, max(rail, edge))
        return round(y, 6)

    # Tie a column to a VSS rail through its tooth, or LO to both
    def tie_low(self, x, rail=0, both=False):
        for edge in ((0, self.height) if both else (rail,)):
            y = self.tooth(x, edge)
            self.canvas.square("Via1", x, y, self.via)

    # Place the Via1 sites and labels of one program
    def program(self, program):
        low, top = self.low_column_x(), self.top_column_x()
        low_names = {name for names in LOW_COLUMNS for name in names}
        for gate, column in program.gates.items():
            level = gate.split(".")[0]
            xs = low if level in {"bot", "mid0", "mid1"} else top
            if column not in level_columns(gate):
                raise ValueError(f"{program.name}: {gate} cannot reach column {column}")
            self.canvas.square("Via1", xs[column], self.stubs[gate], self.via)
        for column in program.tied:
            if column in self.split_rails:
                self.tie_low(low[column], self.split_rails[column])
            else:
                self.tie_high(top[column])
        for column, port in program.labels.items():
            x = low[column] if column in low_names else top[column]
            self.canvas.text("Metal2_text", port, x, self.pin_spans[column])


def low_width():
    return max(BOTTOM_WIDTH, MIDDLE_WIDTH)


# Keep the n+ Activ clear of a kit neighbour's NWell, and the pads' poly clear of its poly
def low_activ_x(rules, template):
    well = template["neighbour"]["nwell_overhang"] + rules["NW_d"]
    pad = rules["Gat_b"] / 2 + rules["Cnt_a"] + 2 * rules["Cnt_d"] + rules["Gat_d"]
    return round_up(max(well, pad), rules["grid"])


# Face the two device columns gate end to gate end
def top_activ_x(rules, template):
    return round(low_activ_x(rules, template) + low_width() + 2 * rules["Gat_c"] + rules["Gat_b"], 6)


# Place the last top-level column as far right as its vias stay off the gate contacts
def top_first_site(rules, template):
    pins = template["pins"]
    edge = top_activ_x(rules, template) + TOP_WIDTH + rules["Cnt_e"] - rules["V1_a"] / 2
    return math.floor(round((edge - pins["first_column"]) / pins["column_pitch"], 6)) - len(TOP_COLUMNS) + 1


# Keep the loads' salicide block its space from the top pads' poly and contacts
def load_left(rules, template):
    top_edge = top_activ_x(rules, template) + TOP_WIDTH
    pad_right = top_edge + rules["Gat_d"] + rules["Cnt_a"] + 2 * rules["Cnt_d"]
    contact_right = top_edge + rules["Cnt_e"] + rules["Cnt_a"]
    salicide = max(pad_right + rules["Sal_d"], contact_right + rules["Sal_e"])
    return round_up(salicide + rules["Sal_c"], rules["grid"])


# Width of the loads from the first body to the right edge of their EXTBlock
def load_right(rules):
    pitch = LOAD_WIDTH + max(rules["Gat_b"], rules["M1_b"] - 2 * (rules["Cnt_d"] - rules["M1_c1"]))
    return (2 * LOAD_SEGMENTS - 1) * pitch + LOAD_WIDTH + max(rules["Rppd_b"], rules["Sal_c"])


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
