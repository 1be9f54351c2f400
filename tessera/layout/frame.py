# Cell frame shared by every cell

from tessera.layout.devices import Devices, round_up


class Frame(Devices):
    """Boundary, rails, substrate taps, VBN bars and Metal2 pin columns of a double-height cell."""

    def __init__(self, canvas, rules, template, sites):
        super().__init__(canvas, rules, template)
        self.sites = sites
        self.height = template["frame"]["height"]
        self.width = sites * template["frame"]["site_width"]

    # Draw the boundary, rails and taps
    def frame(self):
        canvas, template, width = self.canvas, self.template, self.width
        canvas.box("prBoundary", 0, 0, width, self.height)
        half = template["rails"]["width"] / 2
        for y in template["rails"]["vss"] + [template["rails"]["vdd"]]:
            canvas.box("Metal1", 0, y - half, width, y + half)
            canvas.box("Metal1_pin", 0, y - half, width, y + half)
        taps = template["taps"]
        overhang = taps["psd_side_overhang"]
        for y in template["rails"]["vss"]:
            canvas.box("Activ", 0, y - taps["substrate_activ_half"], width, y + taps["substrate_activ_half"])
            canvas.box("pSD", -overhang, y - taps["substrate_psd_half"], width + overhang,
                       y + taps["substrate_psd_half"])
            x = taps["contact_pitch"] / 2
            while x < width:
                canvas.square("Cont", x, y, self.cont)
                x += taps["contact_pitch"]
        canvas.text("Metal1_text", "VDD", width / 2, template["rails"]["vdd"])
        for y in template["rails"]["vss"]:
            canvas.text("Metal1_text", "VSS", width / 2, y)

    # Lowest Activ edge: clear of the tap's pSD, and its strip's Metal1 clear of the VSS rail
    def stack_bottom(self):
        rules, template = self.rules, self.template
        return max(template["taps"]["substrate_psd_half"] + rules["pSD_d"],
                   template["rails"]["width"] / 2 + rules["M1_e"] - rules["Cnt_c"])

    def column_x(self, site):
        pins = self.template["pins"]
        return pins["first_column"] + site * pins["column_pitch"]

    # Draw one Metal2 pin column, from its bottom to the top clearance
    def column(self, x, bottom=None):
        pins = self.template["pins"]
        bottom = pins["edge_clearance"] if bottom is None else bottom
        for layer in ("Metal2", "Metal2_pin"):
            self.canvas.box(layer, x - pins["column_width"] / 2, bottom, x + pins["column_width"] / 2,
                            self.height - pins["edge_clearance"])

    # Draw the VBN bars across the cell
    def bias_bars(self):
        vbn = self.template["vbn"]
        half = vbn["width"] / 2
        for y in vbn["centres"]:
            for layer in ("Metal3", "Metal3_pin"):
                self.canvas.box(layer, 0, y - half, self.width, y + half)
            self.canvas.text("Metal3_text", "VBN", self.width / 2, y)

    # Join both bars at x and stack Cont, Via1 and Via2 onto poly at y (default: the lower bar)
    def bias_drop(self, x, y=None, narrow=False, via_x=None, join="Metal3"):
        canvas, rules, vbn = self.canvas, self.rules, self.template["vbn"]
        half = vbn["width"] / 2
        low, high = vbn["centres"]
        y = low if y is None else y
        via_x = x if via_x is None else via_x
        if join == "Metal3":
            for layer in ("Metal3", "Metal3_pin"):
                canvas.box(layer, via_x - self.metal2 / 2, min(low, y) - half, via_x + self.metal2 / 2, high + half)
        else:
            # A Metal2 join leaves the Metal3 between the bars free for the router
            for bar in (low, high):
                if abs(bar - y) > half:
                    canvas.square("Via2", via_x, bar, rules["Vn_a"])
            end = rules["Vn_a"] / 2 + rules["Vn_c1"]
            canvas.box("Metal2", via_x - self.metal2 / 2, min(low, y) - end, via_x + self.metal2 / 2, max(high, y) + end)

        # Size each metal pad for its area rule
        canvas.square("Cont", x, y, self.cont)
        width, height = self.bias_pad(1)
        left, right = min(x, via_x) - width / 2, max(x, via_x) + width / 2
        canvas.box("Metal1", left, y - height / 2, right, y + height / 2)
        canvas.square("Via1", via_x, y, self.via)
        width, height = self.bias_pad(2, narrow)
        canvas.box("Metal2", via_x - width / 2, y - height / 2, via_x + width / 2, y + height / 2)
        canvas.square("Via2", via_x, y, rules["Vn_a"])

    # A narrow Metal2 pad is a line wide and long enough for the area rule, to stay off the cell's side
    def bias_pad(self, metal, narrow=False):
        if metal == 1:
            width = self.cont + 2 * self.rules["M1_c1"]
            return width, round_up(max(width, self.rules["M1_d"] / width), self.step)
        width = self.metal2 if narrow else self.pad
        return width, round_up(max(width, self.rules["Mn_d"] / width), self.step)


def side_clearance(width, implant_right, rules, template):
    """Problem text when implants come too near a kit neighbour's pSD, else None."""
    edge = round(width - implant_right, 6)
    least = round(rules["rules"]["EXTB_c"] + template["neighbour"]["psd_overhang"], 6)
    if edge < least:
        return f"the load implants end {edge:.3f} um from the cell's side, under {least:.3f} um"
    return None
