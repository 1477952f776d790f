import sys

from primitives import CONTACT_Y, ENDCAP, IMPLANT, STUB_WIDTH, Drawing, Island, tap_strip

# WIRING
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.30
SPINE_WIDTH = 0.40
VIA_CLEARANCE = 0.3     # via2 centre from any via1 centre on the same met2
FINGER = 0.75           # the one finger width of every device wider than the minimum

# BITS
# Name, pfet fingers, nfet fingers. A finger count of 0 draws one minimum device.
# Every wider device is built from 0.75 um fingers, so the pull-ups of bits 9 to 6
# and the pull-downs of bits 9 and 8 scale exactly 8:4:2:1 with their capacitors.
BITS = [("9", 8, 2), ("8", 4, 1), ("7", 2, 0), ("6", 1, 0), ("5", 0, 0), ("4", 0, 0),
        ("3", 0, 0), ("2", 0, 0), ("1", 0, 0), ("0", 0, 0), ("d", 0, 0)]
MIN_COLUMN = 2.0
COLUMN_MARGIN = 0.9


def island(fingers, source, drain, gate):
    width = FINGER if fingers else 0.42
    fingers = max(fingers, 1)
    diffs = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Island(width, 0.15, diffs, [" ".join([gate] * fingers)])


def implant_and_npc(drawing, kind, places, y):
    left = min(x for x, _ in places)
    right = max(x + device.extent for x, device in places)
    height = max(device.width for _, device in places)
    drawing.box("nsdm" if kind == "n" else "psdm", left - IMPLANT, y - IMPLANT, right + IMPLANT, y + height + IMPLANT)
    drawing.box("npc", left - 0.1, y - CONTACT_Y - 0.185, right + 0.1, y - CONTACT_Y + 0.185)


def segment(drawing, y, xs):
    drawing.box("met2", min(xs) - 0.25, y - TRACK_WIDTH / 2, max(xs) + 0.25, y + TRACK_WIDTH / 2)


def via_stack_x(centre, offset, taken):
    """The spine place nearest centre + offset that keeps clear of every via1 on its segments."""
    for step in range(40):
        x = centre + offset + step * 0.05
        if all(abs(x - other) >= VIA_CLEARANCE for other in taken):
            return x
    raise ValueError(centre)


def driver():
    drawing = Drawing("sar_dac_driver")

    # FLOOR PLAN
    # From the bottom: the gate inputs on met3 spines, the ng channel, the nfet row,
    # the substrate tap under the vss track with the b and pg tracks, the pfet row,
    # the b channel, and the n-well tap under the vref track. The b spines leave at the top.
    ng_y = 0.5
    nfet_y = ng_y + 0.9
    vss_y = nfet_y + FINGER + 0.45 + 0.205
    nb_y = vss_y + TRACK_PITCH
    pg_y = nb_y + TRACK_PITCH
    pfet_y = pg_y + 0.9
    pb_y = pfet_y + FINGER + ENDCAP + 0.45
    vref_y = pb_y + TRACK_PITCH
    top = vref_y + 0.205 + 0.18 + 0.1

    # COLUMNS
    columns, x = [], 0.0
    for name, p_fingers, n_fingers in BITS:
        pfet = island(p_fingers, "vref", "b" + name, "pg" + name)
        nfet = island(n_fingers, "vss", "b" + name, "ng" + name)
        width = max(MIN_COLUMN, max(pfet.extent, nfet.extent) + COLUMN_MARGIN)
        columns.append((name, x + width / 2, pfet, nfet))
        x += width
    left, right = 0.0, x

    labels = []
    for name, centre, pfet, nfet in columns:
        bit = "b" + name
        n_terminals = nfet.draw(drawing, centre - nfet.extent / 2, nfet_y)
        p_terminals = pfet.draw(drawing, centre - pfet.extent / 2, pfet_y)
        drains = [x for kind, net, x, _ in n_terminals + p_terminals if net == bit]
        b_x = via_stack_x(centre, 0.55, drains)
        pg_x = centre - 0.55

        # DEVICE WIRING
        # Gates to their input track, the rail's side to the rail, and the bit's side to the
        # bit track, for the nfet and then the pfet.
        for terminals, gate_y, gate_end, rail, rail_y, bit_y in (
                (n_terminals, ng_y, b_x, "vss", vss_y, nb_y), (p_terminals, pg_y, pg_x, "vref", vref_y, pb_y)):
            for kind, net, x, y in terminals:
                if kind == "gate":
                    drawing.box("met1", x - STUB_WIDTH / 2, gate_y - 0.16, x + STUB_WIDTH / 2, y)
                    drawing.square("via1", x, gate_y, 0.15)
                    segment(drawing, gate_y, [x, gate_end])
                elif net == rail:
                    drawing.box("met1", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, rail_y + 0.16)
                    drawing.square("mcon", x, rail_y, 0.17)
                    drawing.square("via1", x, rail_y, 0.15)
                else:
                    drawing.box("met1", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, bit_y + 0.16)
                    drawing.square("via1", x, bit_y, 0.15)
            segment(drawing, bit_y, [x for kind, net, x, _ in terminals if net == bit] + [b_x])

        # SPINES
        # The ng spine ends below the nfet row and the b spine starts above it, so they share a place.
        for x, via_y in ((b_x, ng_y), (pg_x, pg_y), (b_x, nb_y), (b_x, pb_y)):
            drawing.square("via2", x, via_y, 0.2)
        drawing.box("met3", b_x - SPINE_WIDTH / 2, 0.0, b_x + SPINE_WIDTH / 2, ng_y + 0.2)
        drawing.box("met3", pg_x - SPINE_WIDTH / 2, 0.0, pg_x + SPINE_WIDTH / 2, pg_y + 0.2)
        drawing.box("met3", b_x - SPINE_WIDTH / 2, nb_y - 0.2, b_x + SPINE_WIDTH / 2, top)
        labels += [("ng" + name, b_x, 0.1), ("pg" + name, pg_x, 0.1), (bit, b_x, top - 0.1)]

    # ROWS
    implant_and_npc(drawing, "n", [(centre - nfet.extent / 2, nfet) for _, centre, _, nfet in columns], nfet_y)
    implant_and_npc(drawing, "p", [(centre - pfet.extent / 2, pfet) for _, centre, pfet, _ in columns], pfet_y)

    # TAPS AND RAILS
    # met1 reaches the taps from the device stubs, so they carry no strap of their own.
    tap_strip(drawing, "p", left + 0.3, right - 0.3, vss_y, inset=0.2)
    tap_strip(drawing, "n", left + 0.3, right - 0.3, vref_y, inset=0.2)
    for y in (vss_y, vref_y):
        drawing.box("met2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
    drawing.box("nwell", left, pfet_y - 0.5, right, vref_y + 0.205 + 0.18)

    # LABELS
    for net, x, y in labels:
        drawing.label("met3", net, x, y)
    drawing.label("met2", "vss", left + 0.2, vss_y)
    drawing.label("met2", "vref", left + 0.2, vref_y)
    return drawing


if __name__ == "__main__":
    driver().write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_dac_driver.gds")
