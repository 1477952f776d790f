from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "polyres": (66, 13), "rpm": (86, 20),
}
LABEL_PURPOSE = 5

# DEVICE RULES (um)
SD = 0.40           # contacted source or drain between two gates
ENDCAP = 0.13       # poly past diffusion
STRAP = (0.25, 0.60)  # gate strap below the diffusion, its top and bottom
CONTACT_Y = 0.425   # poly contact centre below the diffusion
IMPLANT = 0.125
TAP_WIDTH = 0.41
STUB_WIDTH = 0.26   # met1 over a gate contact


def nm(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y):
        number = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(db.Text(text, nm(x), nm(y)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """An array of square cuts centred in a box, at least one each way."""
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
        for column in range(columns):
            for row in range(rows):
                self.square(layer, x0 + column * pitch, y0 + row * pitch, size)
        return [(x0 + column * pitch, y0 + row * pitch) for column in range(columns) for row in range(rows)]

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Island:
    """One strip of diffusion with its fingers: diffs[i] and diffs[i + 1] are either side of finger i."""

    def __init__(self, width, length, diffs, gates):
        self.width, self.length, self.diffs = width, length, diffs
        self.gates = [group.split() for group in gates]
        assert sum(map(len, self.gates)) == len(diffs) - 1, (diffs, gates)

    @property
    def extent(self):
        return len(self.diffs) * SD + (len(self.diffs) - 1) * self.length

    def draw(self, drawing, x, y):
        """Draw with the lower left corner of the diffusion at (x, y). Returns the terminals."""
        w, pitch = self.width, SD + self.length
        drawing.box("diff", x, y, x + self.extent, y + w)
        terminals = []

        # SOURCE AND DRAIN COLUMNS
        for index, net in enumerate(self.diffs):
            cx = x + SD / 2 + index * pitch
            licons = drawing.cuts("licon", cx, y + 0.06, cx, y + w - 0.06, 0.17, 0.17)
            low, high = min(y for _, y in licons) - 0.085, max(y for _, y in licons) + 0.085
            li_low, li_high = low - 0.10, high + 0.10
            drawing.box("li", cx - 0.085, li_low, cx + 0.085, li_high)
            mcons = drawing.cuts("mcon", cx, li_low, cx, li_high, 0.17, 0.19)
            bottom = min(y for _, y in mcons) - 0.085 - 0.06
            terminals.append(("sd", net, cx, bottom))

        # GATES AND THEIR STRAPS
        finger = 0
        for group in self.gates:
            left = x + SD + finger * pitch
            right = x + SD + (finger + len(group) - 1) * pitch + self.length
            for index in range(len(group)):
                gx = left + index * pitch
                drawing.box("poly", gx, y - STRAP[0], gx + self.length, y + w + ENDCAP)
            cx = (left + right) / 2
            half = max((right - left) / 2, 0.165)
            drawing.box("poly", cx - half, y - STRAP[1], cx + half, y - STRAP[0])
            cy = y - CONTACT_Y
            drawing.square("licon", cx, cy, 0.17)
            drawing.box("li", cx - 0.165, cy - 0.115, cx + 0.165, cy + 0.115)
            drawing.square("mcon", cx, cy, 0.17)
            drawing.box("met1", cx - STUB_WIDTH / 2, cy - 0.145, cx + STUB_WIDTH / 2, cy + 0.145)
            terminals.append(("gate", group[0], cx, cy + 0.145))
            finger += len(group)
        return terminals


def tap_ring(drawing, kind, x1, y1, x2, y2, strap_sides=()):
    """A tap ring on the centre lines given, with li all round and met1 on the sides named."""
    half = TAP_WIDTH / 2
    edges = {"left": (x1 - half, y1 - half, x1 + half, y2 + half), "right": (x2 - half, y1 - half, x2 + half, y2 + half),
             "bottom": (x1 - half, y1 - half, x2 + half, y1 + half), "top": (x1 - half, y2 - half, x2 + half, y2 + half)}
    implant = "psdm" if kind == "p" else "nsdm"
    for side, (a, b, c, d) in edges.items():
        drawing.box("tap", a, b, c, d)
        drawing.box(implant, a - IMPLANT, b - IMPLANT, c + IMPLANT, d + IMPLANT)
        drawing.box("li", a + 0.12, b + 0.12, c - 0.12, d - 0.12)
        if side in ("left", "right"):
            drawing.cuts("licon", a, b + 0.5, c, d - 0.5, 0.17, 0.25)
        else:
            drawing.cuts("licon", a + 0.5, b, c - 0.5, d, 0.17, 0.25)
        if side in strap_sides:
            drawing.cuts("mcon", a, b + 0.5, c, d - 0.5, 0.17, 0.25)
            drawing.box("met1", a + 0.075, b + 0.4, c - 0.075, d - 0.4)


def tap_strip(drawing, kind, x1, x2, y, inset=0.5, strap=False):
    """A horizontal tap centred on y with li along it, and met1 over it where strapped."""
    half = TAP_WIDTH / 2
    drawing.box("tap", x1, y - half, x2, y + half)
    drawing.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y - half - IMPLANT, x2 + IMPLANT, y + half + IMPLANT)
    drawing.box("li", x1 + 0.12, y - half + 0.12, x2 - 0.12, y + half - 0.12)
    drawing.cuts("licon", x1 + inset, y - half, x2 - inset, y + half, 0.17, 0.25)
    if strap:
        drawing.cuts("mcon", x1 + inset, y - half, x2 - inset, y + half, 0.17, 0.25)
        drawing.box("met1", x1 + 0.4, y - half + 0.075, x2 - 0.4, y + half - 0.075)
