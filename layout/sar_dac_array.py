import sys

from primitives import Drawing, tap_ring

# UNITS
SIDE = 32
PITCH_X = 3.2
PITCH_Y = 3.4
HALF = 0.75                        # capm half side
PLATE = (-1.10, 1.10, -1.30, 0.89)  # met3 plate about a unit centre: west, east, south, north
TAB_Y = -1.0                       # via2 and via1 from the plate down to its bus
CUT = 0.2

# BIT BUSES
SLOT = 0.35
BUS_WIDTH = 0.14
SHIELD = (0.59, PITCH_Y - 1.28)    # met2 over the row gap above a unit, clear of the next tab
BAR_TOP = -5.1
BAR_PITCH = 0.6
BAR_WIDTH = 0.3
EXIT_WIDTH = 0.3

# TOP GRID AND RING
SPINE_WIDTH = 0.4
RING_MARGIN = 1.0
TAP_INSET = 0.7

NETS = ["b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd"]  # bars from the array down
EXITS = ["bd", "b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "b8", "b9"]  # west to east


# PLACEMENT
# Each rule takes half of the units still free and is unchanged by (i, j) -> (31 - i, 31 - j),
# so every bit is made of pairs about the centre. Bits 2, 1, 0 and the dummy take the eight
# units left in the two middle columns, with bit 0 and the dummy next to the centre.
MIDDLE = {(15, 16): "b0", (16, 15): "bd", (15, 24): "b1", (16, 7): "b1",
          (15, 0): "b2", (16, 31): "b2", (15, 8): "b2", (16, 23): "b2"}


def bit(i, j):
    if (i + j) % 2 == 0:
        return "b9"
    if i % 4 in (1, 2):
        return "b8"
    if j % 4 in (1, 2):
        return "b7"
    if i % 8 in (3, 4):
        return "b6"
    if j % 8 in (3, 4):
        return "b5"
    if i % 16 in (7, 8):
        return "b4"
    if i in (0, SIDE - 1):
        return "b3"
    return MIDDLE[i, j]


def placement():
    units = {(i, j): bit(i, j) for i in range(SIDE) for j in range(SIDE)}
    for (i, j), net in units.items():
        partner = units[SIDE - 1 - i, SIDE - 1 - j]
        assert partner == net or {net, partner} == {"b0", "bd"}, (i, j)
    for k in range(10):
        assert list(units.values()).count(f"b{k}") == 2 ** k
    return units


def array():
    drawing = Drawing("sar_dac_array")
    units = placement()
    west, east, south, north = PLATE
    x_low, x_high = -PITCH_X, SIDE * PITCH_X
    y_low, y_high = -PITCH_Y, SIDE * PITCH_Y
    bar_y = {net: BAR_TOP - index * BAR_PITCH for index, net in enumerate(NETS)}
    bottom = bar_y[NETS[-1]] - 1.5
    outer = (x_low + west - RING_MARGIN, bottom, x_high + east + RING_MARGIN, y_high + north + RING_MARGIN)

    # BUS SLOTS
    # A column has one met1 bus for each bit it holds, centred under its plates.
    slots = {}
    for i in range(SIDE):
        held = [net for net in NETS if any(units[i, j] == net for j in range(SIDE))]
        for index, net in enumerate(held):
            slots[i, net] = i * PITCH_X + (index - (len(held) - 1) / 2) * SLOT

    # UNITS AND DUMMIES
    for i in range(-1, SIDE + 1):
        for j in range(-1, SIDE + 1):
            x, y = i * PITCH_X, j * PITCH_Y
            drawing.box("capm", x - HALF, y - HALF, x + HALF, y + HALF)
            drawing.box("met3", x + west, y + south, x + east, y + north)
            drawing.cuts("via3", x - HALF + 0.14, y - HALF + 0.14, x + HALF - 0.14, y + HALF - 0.14, CUT, 0.4)
            if (i, j) in units:
                bus_x = slots[i, units[i, j]]
                drawing.square("via2", bus_x, y + TAB_Y, CUT)
                drawing.box("met2", bus_x - 0.185, y + TAB_Y - 0.14, bus_x + 0.185, y + TAB_Y + 0.14)
                drawing.square("via1", bus_x, y + TAB_Y, 0.15)
                drawing.box("met1", bus_x - 0.13, y + TAB_Y - 0.16, bus_x + 0.13, y + TAB_Y + 0.16)
                continue

            # A dummy ties its capm through a met4 patch to the ring beyond it.
            dx = -1 if i < 0 else 1 if i >= SIDE else 0
            dy = 0 if dx else -1 if j < 0 else 1
            drawing.box("met4", x - HALF + min(dx, 0) * 0.75, y - HALF + min(dy, 0) * 0.75,
                        x + HALF + max(dx, 0) * 0.75, y + HALF + max(dy, 0) * 0.75)
            if dx:
                edge = x + dx * (HALF + 0.45)
                drawing.cuts("via3", edge - 0.1, y - 0.5, edge + 0.1, y + 0.5, CUT, 0.2)
            else:
                edge = y + dy * (HALF + 0.45)
                drawing.cuts("via3", x - 0.5, edge - 0.1, x + 0.5, edge + 0.1, CUT, 0.2)

    # BIT BUSES
    for (i, net), bus_x in slots.items():
        top = max(j for j in range(SIDE) if units[i, j] == net) * PITCH_Y + TAB_Y
        drawing.box("met1", bus_x - BUS_WIDTH / 2, bar_y[net], bus_x + BUS_WIDTH / 2, top)
        drawing.square("via1", bus_x, bar_y[net], 0.15)
        drawing.box("met1", bus_x - 0.13, bar_y[net] - 0.16, bus_x + 0.13, bar_y[net] + 0.16)

    # BUS SHIELDS
    # The plates cover the buses except in the gaps between them, where a met2 grid on vss
    # takes their place. An open gap lets top reach every bus that runs under it, which does
    # not scale with the bit. Beside the tabs the grid keeps clear of the plate contacts.
    tap_x = (x_low + west - RING_MARGIN + TAP_INSET, x_high + east + RING_MARGIN - TAP_INSET)
    for j in range(-1, SIDE):
        low, high = j * PITCH_Y + SHIELD[0], j * PITCH_Y + SHIELD[1]
        drawing.box("met2", tap_x[0] - 0.3, low, tap_x[1] + 0.3, high)
        for x in (x_low, x_high):
            drawing.cuts("via2", x - 0.6, low + 0.3, x + 0.6, high - 0.3, CUT, 0.2)
        for x in tap_x:
            drawing.cuts("via1", x, low + 0.3, x, high - 0.3, 0.15, 0.17)
    clear = PITCH_X / 2 - (SLOT * 2.5 + 0.185 + 0.14)
    for j in range(SIDE):
        y = j * PITCH_Y
        for gap in range(SIDE + 1):
            x = (gap - 0.5) * PITCH_X
            drawing.box("met2", x - clear, y + SHIELD[1] - PITCH_Y, x + clear, y + TAB_Y + 0.28)
            drawing.box("met2", x - clear - 0.24, y + TAB_Y + 0.28, x + clear + 0.24, y + SHIELD[0])

    # BARS AND EXITS
    for net, y in bar_y.items():
        drawing.box("met2", -PITCH_X / 2 - 0.2, y - BAR_WIDTH / 2, (SIDE - 0.5) * PITCH_X + 0.2, y + BAR_WIDTH / 2)
    for index, net in enumerate(EXITS):
        x = (3 * index + 0.5) * PITCH_X
        drawing.box("met1", x - EXIT_WIDTH / 2, bottom, x + EXIT_WIDTH / 2, bar_y[net] + 0.16)
        drawing.square("via1", x, bar_y[net], 0.15)
        drawing.label("met1", net, x, bottom + 0.15)

    # TOP GRID
    # Strips over the rows join the capm contacts, and spines in every column gap join the
    # strips, so every unit sees the same met4 about it.
    for j in range(SIDE):
        drawing.box("met4", -PITCH_X / 2 - SPINE_WIDTH / 2, j * PITCH_Y - HALF,
                    (SIDE - 0.5) * PITCH_X + SPINE_WIDTH / 2, j * PITCH_Y + HALF)
    for gap in range(SIDE + 1):
        x = (gap - 0.5) * PITCH_X
        drawing.box("met4", x - SPINE_WIDTH / 2, y_low - HALF, x + SPINE_WIDTH / 2, y_high + HALF)
    drawing.label("met4", "top", (SIDE / 2 - 0.5) * PITCH_X, y_high + HALF - 0.2)

    # DUMMY RING AND SUBSTRATE
    # One met3 sheet holds the dummies' plates and covers the bars. The tap ties the
    # substrate under the array to vss.
    inner = (x_low + east, y_low + north, x_high + west, y_high + south)
    drawing.box("met3", outer[0], outer[1], outer[2], inner[1])
    drawing.box("met3", outer[0], inner[3], outer[2], outer[3])
    drawing.box("met3", outer[0], outer[1], inner[0], outer[3])
    drawing.box("met3", inner[2], outer[1], outer[2], outer[3])
    tap_ring(drawing, "p", tap_x[0], bottom + 0.8, tap_x[1], outer[3] - TAP_INSET, strap_sides=("left", "right"))
    drawing.label("met3", "vss", outer[0] + 0.5, bottom + 0.4)
    return drawing


if __name__ == "__main__":
    array().write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_dac_array.gds")
