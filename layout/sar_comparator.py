import sys

from primitives import CONTACT_Y, ENDCAP, IMPLANT, STUB_WIDTH, TAP_WIDTH, Drawing, Island, tap_ring

# WIRING
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.30
SPINE_WIDTH = 0.40


class Row:
    """Islands side by side on one baseline, 1 um apart and centred on x = 0."""

    def __init__(self, kind, islands):
        self.kind, self.islands = kind, islands

    @property
    def height(self):
        return max(island.width for island in self.islands)

    def draw(self, drawing, y):
        gap = 1.0
        total = sum(island.extent for island in self.islands) + gap * (len(self.islands) - 1)
        places, x = [], -total / 2
        for island in self.islands:
            places.append(x)
            x += island.extent + gap
        terminals = []
        for island, x in zip(self.islands, places):
            terminals += island.draw(drawing, x, y)
        left = min(places)
        right = max(x + island.extent for island, x in zip(self.islands, places))
        implant = "nsdm" if self.kind == "n" else "psdm"
        drawing.box(implant, left - IMPLANT, y - IMPLANT, right + IMPLANT, y + self.height + IMPLANT)
        drawing.box("npc", left - 0.1, y - CONTACT_Y - 0.185, right + 0.1, y - CONTACT_Y + 0.185)
        self.y, self.terminals = y, terminals
        return terminals


def wire_channel(drawing, tracks, below, above, spines, low_y):
    """Met2 tracks from low_y up, met1 stubs to them from the row below (sources and drains) and the
    row above (gates), and vias to the met3 spines. A track "a|b" carries net a on its left half and
    net b on its right half, so a differential pair can be drawn as its own mirror image. Stubs from
    below land on a net's lowest track on their side, stubs from above on its highest. Returns the
    via2 places as (net, x, y)."""
    rows = []
    for index, spec in enumerate(tracks):
        left, _, right = spec.partition("|")
        rows.append((low_y + index * TRACK_PITCH, left, right or left))

    def side(row, x):
        return row[1] if x < 0 else row[2]

    stubs = []
    for kind, net, x, y in below:
        if kind == "sd":
            ty = min(row[0] for row in rows if side(row, x) == net)
            stubs.append((net, x, y, ty + 0.16, ty))
    for kind, net, x, y in above:
        if kind == "gate":
            ty = max(row[0] for row in rows if side(row, x) == net)
            stubs.append((net, x, ty - 0.16, y, ty))
    landed, reach = [], {row[0]: 0.0 for row in rows}
    for net, x, low, high, ty in stubs:
        drawing.box("met1", x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
        reach[ty] = max(reach[ty], abs(x))
        # Two stubs of one net that nearly meet on a track share a via.
        if all(abs(x - other) >= 0.35 for name, other, y in landed if (name, y) == (net, ty)):
            drawing.square("via1", x, ty, 0.15)
            landed.append((net, x, ty))
    vias = []
    for row in rows:
        ty = row[0]
        for net in dict.fromkeys(row[1:]):
            for x in spines.get(net, []):
                if side(row, x) == net:
                    drawing.square("via2", x, ty, 0.2)
                    vias.append((net, x, ty))
                    reach[ty] = max(reach[ty], abs(x))
        edge = reach[ty] + 0.25
        if row[1] == row[2]:
            drawing.box("met2", -edge, ty - TRACK_WIDTH / 2, edge, ty + TRACK_WIDTH / 2)
        else:
            drawing.box("met2", -edge, ty - TRACK_WIDTH / 2, -0.2, ty + TRACK_WIDTH / 2)
            drawing.box("met2", 0.2, ty - TRACK_WIDTH / 2, edge, ty + TRACK_WIDTH / 2)
    return vias


# FLOOR PLAN
# Rows from the bottom: the input pair in two rows, the tail and latch nmos, the SR latch
# nmos, then in the n-well the latch pmos with the precharge switches and the SR latch pmos.
# Each row's sources and drains go up to the channel above it and its gates down to the
# channel below, where every net has a met2 track. Met3 spines join a net's tracks.
N, P = "n", "p"

# The pair is ABAB over BABA in units of two fingers: common-centroid, and each row is its
# own mirror image once intp and intn are exchanged.
INPUT_ROW_1 = Row(N, [Island(2.0, 1.0,
                             ["tail", "tail", "intp", "tail", "intn", "tail", "intp", "tail", "intn", "tail", "tail"],
                             ["tail", "inp inp", "inn inn", "inp inp", "inn inn", "tail"])])
INPUT_ROW_2 = Row(N, [Island(2.0, 1.0,
                             ["tail", "tail", "intn", "tail", "intp", "tail", "intn", "tail", "intp", "tail", "tail"],
                             ["tail", "inn inn", "inp inp", "inn inn", "inp inp", "tail"])])
LATCH_N_ROW = Row(N, [Island(1.5, 0.4, ["intp", "setb", "intp"], ["resetb resetb"]),
                      Island(2.0, 0.15, ["vss", "tail", "vss"], ["clk clk"]),
                      Island(1.5, 0.4, ["intn", "resetb", "intn"], ["setb setb"])])
SR_N_ROW = Row(N, [Island(1.0, 0.15, ["vss", "stackp", "outp", "vss"], ["setb", "outn", "rst"]),
                   Island(0.42, 0.15, ["pullup", "vss"], ["rst"]),
                   Island(1.0, 0.15, ["outn", "stackn", "vss"], ["outp", "resetb"])])
LATCH_P_ROW = Row(P, [Island(1.0, 0.15, ["intp", "vdd", "setb"], ["clk clk"]),
                      Island(1.5, 0.4, ["vdd", "setb", "vdd", "resetb", "vdd"], ["resetb resetb", "setb setb"]),
                      Island(1.0, 0.15, ["resetb", "vdd", "intn"], ["clk clk"])])
SR_P_ROW = Row(P, [Island(1.0, 0.15, ["vdd", "pullup", "outp", "pullup"], ["rst", "outn", "setb"]),
                   Island(1.0, 0.15, ["vdd", "outn", "vdd"], ["resetb", "outp"])])

# Tracks of each channel, bottom to top: nets of the row below first, then shared ones,
# then the row above's, so no stub from below meets one from above. A pair net runs on the
# left half of a track whose right half is its partner, so the wiring of intp is the mirror
# image of that of intn, and likewise for the latch and output nodes. Each pair crosses the
# centre line once, on the whole tracks at the top, which have no stubs.
CHANNELS = [
    ["inp", "inn", "tail", "inp|inn", "inn|inp"],
    ["intp|intn", "intn|intp", "tail", "inp|inn", "inn|inp"],
    ["tail", "intp|intn", "intn|intp", "resetb|setb", "clk"],
    ["vss", "intp|intn", "setb|resetb", "tail", "outn|outp", "rst"],
    ["vss", "stackp|stackn", "outp|outn", "pullup", "clk", "resetb|setb"],
    ["vdd", "intp|intn", "setb|resetb", "outn|outp", "rst"],
    ["vdd", "pullup", "outp|outn", "vdd", "outp", "outn", "vdd", "setb", "resetb", "vdd", "intp", "intn", "vdd"],
]

# Met3 spines. A pair net has one on each side, mirrored by its partner's, and every other
# net is joined on both sides, so the quiet nets round a pair are mirrored too.
RING_X = 8.2
SPINES = {
    "vss": [-RING_X, RING_X], "vdd": [-7.5, 7.5],
    "intp": [-6.0, 6.8], "intn": [6.0, -6.8],
    "outp": [-4.4, 5.2], "outn": [4.4, -5.2],
    "inp": [-5.2, 4.4], "inn": [5.2, -4.4],
    "setb": [-2.4, 3.2], "resetb": [2.4, -3.2],
    "rst": [-1.6, 1.6], "tail": [-0.8, 0.8], "pullup": [-0.8, 0.8], "clk": [0.0],
}
PORTS = ["inp", "inn", "clk", "rst", "outp", "outn", "vdd", "vss"]
PROBED = ["intp", "intn", "setb", "resetb", "pullup", "tail"]

# INTEGRATION CAPACITORS
CAP = 3.5
CAP_GAP = 1.0
PLATE = 0.14


def comparator():
    drawing = Drawing("sar_comparator")
    rows = [INPUT_ROW_1, INPUT_ROW_2, LATCH_N_ROW, SR_N_ROW, LATCH_P_ROW, SR_P_ROW]
    vias, tracks_at = [], []

    # ROWS AND CHANNELS
    channel_low = 0.8
    below = []
    for index, row in enumerate(rows + [None]):
        tracks = CHANNELS[index]
        row_y = channel_low + (len(tracks) - 1) * TRACK_PITCH + 1.0
        above = row.draw(drawing, row_y) if row else []
        vias += wire_channel(drawing, tracks, below, above, SPINES, channel_low)
        tracks_at.append({spec: channel_low + n * TRACK_PITCH for n, spec in reversed(list(enumerate(tracks)))})
        if row:
            channel_low = row_y + row.height + ENDCAP + 0.45
        below = above

    # SUBSTRATE RING
    ptap_top = SR_N_ROW.y + SR_N_ROW.height + 0.9
    tap_ring(drawing, "p", -RING_X, 0.0, RING_X, ptap_top, strap_sides=("left", "right"))
    for x in (-RING_X, RING_X):
        drawing.square("via1", x, tracks_at[3]["vss"], 0.15)

    # N-WELL AND ITS RING
    ntap_bottom = LATCH_P_ROW.y - 1.1
    ntap_top = SR_P_ROW.y + SR_P_ROW.height + 0.9
    tap_ring(drawing, "n", -RING_X, ntap_bottom, RING_X, ntap_top, strap_sides=("left", "right"))
    well = TAP_WIDTH / 2 + 0.18
    drawing.box("nwell", -RING_X - well, ntap_bottom - well, RING_X + well, ntap_top + well)
    vdd_y = tracks_at[5]["vdd"]
    drawing.box("met2", -RING_X - 0.25, vdd_y - TRACK_WIDTH / 2, RING_X + 0.25, vdd_y + TRACK_WIDTH / 2)
    for x in (-RING_X, RING_X):
        drawing.square("via1", x, vdd_y, 0.15)

    # INTEGRATION CAPACITORS
    plate_y = max(tracks_at[6].values()) + 1.6
    plate_x = CAP + CAP_GAP / 2 + PLATE
    drawing.box("met3", -plate_x, plate_y, plate_x, plate_y + CAP + 2 * PLATE)
    drawing.box("met3", -RING_X - SPINE_WIDTH / 2, plate_y + 2.0, RING_X + SPINE_WIDTH / 2, plate_y + 3.0)
    vias += [("vss", -RING_X, plate_y + 2.5), ("vss", RING_X, plate_y + 2.5)]
    for side, net in ((-1, "intp"), (1, "intn")):
        inner, outer = side * CAP_GAP / 2, side * (CAP_GAP / 2 + CAP)
        bottom, top = plate_y + PLATE, plate_y + PLATE + CAP
        drawing.box("capm", inner, bottom, outer, top)
        drawing.box("met4", inner, bottom, outer, top)
        drawing.cuts("via3", min(inner, outer) + 0.3, bottom + 0.3, max(inner, outer) - 0.3, top - 0.3, 0.2, 0.6)
        spine_x = SPINES[net][0]
        reach = plate_y - 1.6
        vias.append((net, spine_x, reach))
        drawing.square("via3", spine_x, reach, 0.2)
        drawing.box("met4", spine_x + side * 0.3, reach - 0.3, outer, plate_y + 3.0)

    # SPINES
    ends = {}
    for net, x, y in vias:
        low, high = ends.get((net, x), (y, y))
        ends[net, x] = (min(low, y), max(high, y))
    for (net, x), (low, high) in ends.items():
        drawing.box("met3", x - SPINE_WIDTH / 2, low - 0.25, x + SPINE_WIDTH / 2, high + 0.25)

    # LABELS
    for net in PORTS + PROBED:
        x = SPINES[net][0]
        drawing.label("met3", net, x, ends[net, x][0])
    for net in ("stackp", "stackn"):
        x = [x for kind, n, x, _ in SR_N_ROW.terminals if n == net][0]
        drawing.label("met2", net, x, tracks_at[4]["stackp|stackn"])
    return drawing


if __name__ == "__main__":
    comparator().write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_comparator.gds")
