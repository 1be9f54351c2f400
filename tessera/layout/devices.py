# Device primitives

import math
from dataclasses import dataclass


def round_up(value, step):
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


class Devices:
    """NMOS stacks, contacts, vias and rppd segments on a canvas, sized from the rule table."""

    def __init__(self, canvas, rules, template):
        self.canvas = canvas
        self.rules = rules = rules["rules"]
        self.template = template
        self.stubs = {}
        # Sizes that are centred on a line are rounded to twice the grid
        self.step = 2 * rules["grid"]

        # Derive the sizes
        self.via = rules["V1_a"]
        self.via_pad = self.via + 2 * rules["V1_c"]
        self.via_end = self.via / 2 + rules["V1_c1"]
        self.metal2 = rules["Mn_a"]
        self.cont = rules["Cnt_a"]
        self.cont_pitch = rules["Cnt_a"] + rules["Cnt_b"]
        self.pad = rules["Cnt_a"] + 2 * rules["Cnt_d"]
        self.outer_strip = rules["Cnt_c"] + rules["Cnt_a"] + rules["Cnt_f"]
        self.inner_strip = rules["Cnt_a"] + 2 * rules["Cnt_f"]
        # Gate stubs start this far outside the Activ edge
        self.stub_start = rules["Cnt_e"] - rules["M1_c1"]
        # Strip contacts keep their Metal1 a spacing away from the stubs
        self.strip_margin = max(rules["Cnt_c"], rules["M1_b"] + 2 * rules["M1_c1"] - rules["Cnt_e"])

    # Draw a stack with horizontal gates; return strip and gate centre lines and its top
    def stack(self, x0, y0, width, items):
        rules = self.rules
        y = y0
        strips, gates = {}, {}
        for item in items:
            size = item.height if isinstance(item, Strip) else item.length
            if isinstance(item, Gate):
                self.canvas.box("GatPoly", x0 - rules["Gat_c"], y, x0 + width + rules["Gat_c"], y + size)
                gates[item.name] = y + size / 2
            elif item.contact == "low":
                strips.setdefault(item.net, []).append(y + rules["Cnt_c"] + self.cont / 2)
            elif item.contact == "high":
                strips.setdefault(item.net, []).append(y + size - rules["Cnt_c"] - self.cont / 2)
            else:
                strips.setdefault(item.net, []).append(y + size / 2)
            y += size
        self.canvas.box("Activ", x0, y0, x0 + width, y)
        return strips, gates, y

    # Contact a strip along its length
    def strip_metal(self, x1, width, y, left=None, right=None):
        x2 = x1 + width
        span = x2 - x1 - 2 * self.strip_margin
        count = int(round((span - self.cont) / self.cont_pitch, 6)) + 1
        used = self.cont + (count - 1) * self.cont_pitch
        start = x1 + self.strip_margin + (span - used) / 2 + self.cont / 2
        for k in range(count):
            self.canvas.square("Cont", start + k * self.cont_pitch, y, self.cont)
        end = self.rules["M1_c1"] + self.cont / 2
        left_end = start - end if left is None else min(left, start - end)
        right_end = start + (count - 1) * self.cont_pitch + end
        right_end = right_end if right is None else max(right, right_end)
        self.canvas.box("Metal1", left_end, y - self.cont / 2, right_end, y + self.cont / 2)

    def via1(self, x, y, metal1=True, metal2=True):
        self.canvas.square("Via1", x, y, self.via)
        if metal1:
            self.canvas.box("Metal1", x - self.via_end, y - self.via_pad / 2, x + self.via_end, y + self.via_pad / 2)
        if metal2:
            self.canvas.box("Metal2", x - self.metal2 / 2, y - self.via_end, x + self.metal2 / 2, y + self.via_end)

    def vertical(self, x, y1, y2):
        self.canvas.box("Metal2", x - self.metal2 / 2, min(y1, y2) - self.via_end, x + self.metal2 / 2,
                        max(y1, y2) + self.via_end)

    # Draw a gate pad on the Activ edge and its Metal1 stub
    def gate_stub(self, name, edge, side, y, reach):
        near = edge + side * self.rules["Gat_d"]
        far = near + side * self.pad
        self.canvas.box("GatPoly", min(near, far), y - self.pad / 2, max(near, far), y + self.pad / 2)
        contact = edge + side * (self.rules["Cnt_e"] + self.cont / 2)
        self.canvas.square("Cont", contact, y, self.cont)
        # The stub covers its contact and runs back across the Activ to the farthest column it reaches
        outer = contact + side * (self.cont / 2 + self.rules["M1_c1"])
        self.canvas.box("Metal1", min(outer, reach), y - self.via_pad / 2, max(outer, reach), y + self.via_pad / 2)
        self.stubs[name] = y

    # Draw rppd or rhigh segments side by side; return each head's Metal1 pad by (segment, side)
    # The two resistors differ in the added nSD of rhigh; their enclosure rules have the same values.
    def rppd_segments(self, xs, width, body_low, body_high, kind="rppd"):
        rules, canvas = self.rules, self.canvas
        over, salicide = (rules["Rppd_b"], rules["Rppd_c"]) if kind == "rppd" else (rules["Rhi_c"], rules["Rhi_d"])
        head = salicide + self.cont + rules["Cnt_d"]
        inset = rules["Cnt_d"] - rules["M1_c1"]
        left, right = xs[0], xs[-1] + width
        implant = head + over
        layers = ("pSD", "EXTBlock") if kind == "rppd" else ("pSD", "nSD", "EXTBlock")
        for layer in layers:
            canvas.box(layer, left - over, body_low - implant, right + over, body_high + implant)
        for layer in ("EXTBlock", "SalBlock"):
            canvas.box(layer, left - rules["Sal_c"], body_low, right + rules["Sal_c"], body_high)
        pads = {}
        for k, x in enumerate(xs):
            canvas.box("PolyRes", x, body_low, x + width, body_high)
            canvas.box("GatPoly", x, body_low - head, x + width, body_low)
            canvas.box("GatPoly", x, body_high, x + width, body_high + head)
            for end, sign in ((body_low, -1), (body_high, 1)):
                near = end + sign * salicide
                far = near + sign * self.cont
                canvas.box("Cont", x + rules["Cnt_d"], min(near, far), x + width - rules["Cnt_d"], max(near, far))
                pads[k, sign] = (x + inset, min(near, far) - rules["M1_c1"], x + width - inset,
                                 max(near, far) + rules["M1_c1"])
                canvas.box("Metal1", *pads[k, sign])
        return pads, right + max(over, rules["Sal_c"])

    def rppd_pitch(self, width):
        inset = self.rules["Cnt_d"] - self.rules["M1_c1"]
        return width + max(self.rules["Gat_b"], self.rules["M1_b"] - 2 * inset)

    def rppd_inset(self):
        return self.rules["Cnt_d"] - self.rules["M1_c1"]
