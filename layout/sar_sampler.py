import sys

from primitives import CONTACT_Y, IMPLANT, TAP_WIDTH, Drawing, Island, tap_strip

# BITS
# Name, fingers, nfet and pfet width. Bits 9 to 6 repeat the unit TG of bit 5 finger by finger.
BITS = [
    ("b9", 16, 0.75, 2.25), ("b8", 8, 0.75, 2.25), ("b7", 4, 0.75, 2.25), ("b6", 2, 0.75, 2.25),
    ("b5", 1, 0.75, 2.25), ("b4", 1, 0.42, 1.12), ("b3", 1, 0.42, 0.56), ("b2", 1, 0.42, 0.42),
    ("b1", 1, 0.42, 0.42), ("b0", 1, 0.42, 0.42), ("bd", 1, 0.42, 0.42),
]
LENGTH = 0.35
GAP = 1.0

# ROWS (um, from the nfet diffusion)
NFET_Y = 0.0
PFET_Y = 1.75
PTAP_Y = -1.0
VIN_Y = -1.6
NTAP_Y = 4.6
BUS_Y = 5.2
WELL_BOTTOM = 1.3

# WIRING
PAD_WIDTH = 0.32
STRIPE_WIDTH = 0.30
GATE_BAR = 0.30
VIN_BUS = 0.50
BIT_BUS = 0.40
MARGIN = 0.5


def contact_column(drawing, x, bottom, top):
    """Met1 over one source or drain column, with via1 up to its met2 stripe. Returns the via heights."""
    drawing.box("met1", x - PAD_WIDTH / 2, bottom, x + PAD_WIDTH / 2, top)
    return [y for _, y in drawing.cuts("via1", x, bottom + 0.06, x, top - 0.06, 0.15, 0.17)]


def sampler():
    drawing = Drawing("sar_sampler")

    # ISLANDS
    # Every finger has its own gate contact, so each unit TG is wired alike.
    columns, x = [], 0.0
    for bit, fingers, n_width, p_width in BITS:
        diffs = [("vin", bit)[index % 2] for index in range(fingers + 1)]
        for width, y, gate in ((n_width, NFET_Y, "trk"), (p_width, PFET_Y, "trkb")):
            island = Island(width, LENGTH, diffs, [gate] * fingers)
            for kind, net, cx, bottom in island.draw(drawing, x, y):
                if kind == "sd":
                    top = 2 * y + width - bottom
                    columns.append((net, cx, contact_column(drawing, cx, bottom, top)))
        x += island.extent + GAP
    left, right = 0.0, x - GAP

    # IMPLANTS, NPC AND LVTN
    n_height = max(bit[2] for bit in BITS)
    p_height = max(bit[3] for bit in BITS)
    drawing.box("nsdm", left - IMPLANT, NFET_Y - IMPLANT, right + IMPLANT, NFET_Y + n_height + IMPLANT)
    drawing.box("psdm", left - IMPLANT, PFET_Y - IMPLANT, right + IMPLANT, PFET_Y + p_height + IMPLANT)
    for y in (NFET_Y, PFET_Y):
        drawing.box("npc", left - 0.1, y - CONTACT_Y - 0.185, right + 0.1, y - CONTACT_Y + 0.185)
    drawing.box("lvtn", left - 0.18, NFET_Y - 0.18, right + 0.18, PFET_Y + p_height + 0.18)

    # TAPS AND WELL
    tap_strip(drawing, "p", left - MARGIN, right + MARGIN, PTAP_Y, strap=True)
    tap_strip(drawing, "n", left - MARGIN, right + MARGIN, NTAP_Y, strap=True)
    drawing.box("nwell", left - MARGIN - 0.2, WELL_BOTTOM, right + MARGIN + 0.2, NTAP_Y + TAP_WIDTH / 2 + 0.2)

    # GATE BARS
    for y in (NFET_Y, PFET_Y):
        drawing.box("met1", left - 0.3, y - CONTACT_Y - GATE_BAR / 2, right + 0.3, y - CONTACT_Y + GATE_BAR / 2)

    # BUSES AND STRIPES
    drawing.box("met1", left - MARGIN, VIN_Y - VIN_BUS / 2, right + MARGIN, VIN_Y + VIN_BUS / 2)
    buses = {}
    for net, cx, vias in columns:
        if net == "vin":
            end, low, high = VIN_Y, VIN_Y, max(vias)
        else:
            end, low, high = BUS_Y, min(vias), BUS_Y
            buses.setdefault(net, []).append(cx)
        drawing.square("via1", cx, end, 0.15)
        drawing.box("met2", cx - STRIPE_WIDTH / 2, low - 0.175, cx + STRIPE_WIDTH / 2, high + 0.175)
    for net, xs in buses.items():
        drawing.box("met1", min(xs) - 0.3, BUS_Y - BIT_BUS / 2, max(xs) + 0.3, BUS_Y + BIT_BUS / 2)

    # LABELS
    # The vin label sits at the MSB end, where the route from the input should land, because
    # bits 9 and 8 draw three quarters of the tracking current.
    for net, xs in buses.items():
        drawing.label("met1", net, sum(xs) / len(xs), BUS_Y)
    drawing.label("met1", "vin", left, VIN_Y)
    drawing.label("met1", "trk", left, NFET_Y - CONTACT_Y)
    drawing.label("met1", "trkb", left, PFET_Y - CONTACT_Y)
    drawing.label("met1", "vss", left, PTAP_Y)
    drawing.label("met1", "vdd", left, NTAP_Y)
    return drawing


if __name__ == "__main__":
    sampler().write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_sampler.gds")
