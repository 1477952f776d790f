import sys

from primitives import CONTACT_Y, IMPLANT, STUB_WIDTH, TAP_WIDTH, Drawing, Island, tap_strip

# WIRING
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.30
SPINE_WIDTH = 0.40
GAP = 1.0

# SWITCH ROW
# The left half from the outer edge in: the pull-down, the top switch and half the short, each
# as width, diffusions and gate groups. The right half is its mirror image with top_p and top_n
# exchanged, so both top plates see the same diffusion, gate overlap and wiring.
LEFT_SWITCHES = [
    (1.0, ["vss", "top_p"], ["pdn"]),
    (8.0, ["vcm", "top_p", "vcm", "top_p", "vcm", "top_p"], [" ".join(["top_en"] * 5)]),
    (10.0, ["top_p", "top_n", "top_p"], ["shrt_en shrt_en"]),
]

# RESISTORS
RESISTOR_WIDTH = 1.41
RESISTOR_LENGTH = 16.9      # the POLYRES marker, which Magic reports as l
RESISTOR_GAP = 1.0
HEAD = 2.1                  # contacted poly past each end of the body
SLOT = (0.19, 2.0)          # licon on a precision resistor
SLOT_PITCH = 0.71

# FLOOR PLAN (um, from the divider row's diffusion)
# From the bottom: the divider row with the resistors beside it, the divider's channel, a
# substrate tap, the switch gates' channel, the switch row, the top-plate channel and a
# second substrate tap on the comparator's side.
PFET_X = -5.3
NFET_X = 3.3
RESISTOR_TOP = 8.4
NTAP_Y = 10.6
DIVIDER_GATE_Y = {"vcm_enb": -1.0, "vcm_en": -1.0, "pdn": -1.5}
DIVIDER_TRACKS = {"vref": 11.2, "vref_sw": 11.7, "vss_sw": 11.7, "vcm": 12.2}
LOW_TAP_Y = 12.9
GATE_TRACKS = {"pdn": 13.6, "top_en": 14.1, "shrt_en": 14.6}
SWITCH_Y = 15.6
TOP_TRACK_Y = 26.3
TOP_TRACKS = ["vcm", "top_p|top_n", "top_p", "top_n", "top_n|top_p"]
HIGH_TAP_Y = 29.0
EDGE = 8.7
PDN_SPINE_X = 7.0


def mirrored(net):
    return {"top_p": "top_n", "top_n": "top_p"}.get(net, net)


def stub(drawing, x, low, high, via_y):
    drawing.box("met1", x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
    drawing.square("via1", x, via_y, 0.15)


def track(drawing, y, x1, x2):
    drawing.box("met2", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)


def spine(drawing, x, low, high, vias):
    for y in vias:
        drawing.square("via2", x, y, 0.2)
    drawing.box("met3", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)


def implant_and_npc(drawing, kind, x1, x2, y, height):
    drawing.box("nsdm" if kind == "n" else "psdm", x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, y + height + IMPLANT)
    drawing.box("npc", x1 - 0.1, y - CONTACT_Y - 0.185, x2 + 0.1, y - CONTACT_Y + 0.185)


def resistor_head(drawing, x, end, direction):
    """The contacted poly past the body's end at y = end, on the side of direction (+1 or -1).
    Returns the met1 box."""
    half = RESISTOR_WIDTH / 2
    outer = end + direction * HEAD
    drawing.box("li", x - half, end - direction * 0.08, x + half, outer)
    for offset in (-SLOT_PITCH / 2, SLOT_PITCH / 2):
        drawing.box("licon", x + offset - SLOT[0] / 2, end + direction * 0.01,
                    x + offset + SLOT[0] / 2, end + direction * (0.01 + SLOT[1]))

    # Both ends of the met1 sit 0.035 um inside, so the mcon centres fall on the 5 nm grid.
    low, high = sorted((end - direction * 0.035, outer - direction * 0.035))
    metal = (x - half + 0.05, low, x + half - 0.05, high)
    drawing.box("met1", *metal)
    drawing.cuts("mcon", metal[0] + 0.06, low + 0.06, metal[2] - 0.06, high - 0.06, 0.17, 0.19)
    return metal


def resistor(drawing, x, top):
    """One res_high_po along y with its body below y = top. Returns its lower and upper met1."""
    half, bottom = RESISTOR_WIDTH / 2, top - RESISTOR_LENGTH
    drawing.box("poly", x - half, bottom - HEAD, x + half, top + HEAD)
    drawing.box("polyres", x - half, bottom, x + half, top)
    return resistor_head(drawing, x, bottom, -1), resistor_head(drawing, x, top, 1)


def vcm_block():
    drawing = Drawing("sar_vcm")

    # SWITCH ROW
    left = [Island(width, 0.15, diffs, gates) for width, diffs, gates in LEFT_SWITCHES]
    right = [Island(width, 0.15, [mirrored(net) for net in reversed(diffs)], gates)
             for width, diffs, gates in reversed(LEFT_SWITCHES)]
    x = -(sum(island.extent for island in left) + GAP * (len(left) - 0.5))
    row_left, terminals = x, []
    for island in left + right:
        terminals += island.draw(drawing, x, SWITCH_Y)
        x += island.extent + GAP
    implant_and_npc(drawing, "n", row_left, x - GAP, SWITCH_Y, max(island.width for island in left))

    # TOP-PLATE CHANNEL
    # top_p runs on the left half of one track and on the right half of another, and top_n the
    # other way round. Each crosses the centre line once, on a whole track of its own.
    rows = []
    for index, spec in enumerate(TOP_TRACKS):
        west, _, east = spec.partition("|")
        rows.append((TOP_TRACK_Y + index * TRACK_PITCH, west, east or west))

    def on(row, x):
        return row[1] if x < 0 else row[2]

    reach = {row[0]: 0.0 for row in rows}
    for kind, net, x, bottom in terminals:
        if kind == "sd" and net == "vss":
            drawing.box("met1", x - STUB_WIDTH / 2, bottom, x + STUB_WIDTH / 2, HIGH_TAP_Y)
        elif kind == "sd":
            y = min(row[0] for row in rows if on(row, x) == net)
            stub(drawing, x, bottom, y + 0.16, y)
            reach[y] = max(reach[y], abs(x))

    # Each top plate has a spine on both sides, over the outer and inner vcm columns of the
    # top switches, where no via1 lands on its tracks.
    vcm_columns = sorted(x for kind, net, x, _ in terminals if net == "vcm" and x < 0)
    spines = {"top_p": [vcm_columns[0], -vcm_columns[-1]], "top_n": [-vcm_columns[0], vcm_columns[-1]]}
    top_vias = {}
    for row in rows:
        y = row[0]
        for net, places in spines.items():
            for x in places:
                if on(row, x) == net:
                    top_vias.setdefault((net, x), []).append(y)
                    reach[y] = max(reach[y], abs(x))
        edge = reach[y] + 0.25
        if row[1] == row[2]:
            track(drawing, y, -edge, edge)
        else:
            track(drawing, y, -edge, -0.2)
            track(drawing, y, 0.2, edge)
    for (net, x), vias in top_vias.items():
        spine(drawing, x, min(vias) - 0.25, HIGH_TAP_Y + 0.33, vias)

    # SWITCH GATES
    for kind, net, x, top in terminals:
        if kind == "gate":
            stub(drawing, x, GATE_TRACKS[net] - 0.16, top, GATE_TRACKS[net])
    for y in GATE_TRACKS.values():
        track(drawing, y, -EDGE + 0.4, EDGE - 0.4)

    # DIVIDER ROW
    pfet = Island(10.0, 0.15, ["vref", "vref_sw", "vref"], ["vcm_enb vcm_enb"])
    switch = Island(3.5, 0.15, ["vss_sw", "vss"], ["vcm_en"])
    pull_down = Island(1.0, 0.15, ["vss", "vcm"], ["pdn"])
    pull_down_x = NFET_X + switch.extent + GAP
    divider = pfet.draw(drawing, PFET_X, 0.0) + switch.draw(drawing, NFET_X, 0.0)
    divider += pull_down.draw(drawing, pull_down_x, 0.0)
    implant_and_npc(drawing, "p", PFET_X, PFET_X + pfet.extent, 0.0, pfet.width)
    implant_and_npc(drawing, "n", NFET_X, pull_down_x + pull_down.extent, 0.0, switch.width)

    # RESISTORS
    # Side by side about the centre line, with vref_sw and vss_sw at their upper ends and vcm
    # joined across their lower ends, where the vcm spine starts.
    centre = (RESISTOR_WIDTH + RESISTOR_GAP) / 2
    upper = {}
    for x, net in ((-centre, "vref_sw"), (centre, "vss_sw")):
        lower, upper[net] = resistor(drawing, x, RESISTOR_TOP)
    bridge_y = lower[1]
    drawing.box("met1", -centre - RESISTOR_WIDTH / 2 + 0.05, bridge_y, centre + RESISTOR_WIDTH / 2 - 0.05, bridge_y + 0.57)
    outline = (-centre - RESISTOR_WIDTH / 2, RESISTOR_TOP - RESISTOR_LENGTH - HEAD,
               centre + RESISTOR_WIDTH / 2, RESISTOR_TOP + HEAD)
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        drawing.box(layer, outline[0] - margin, outline[1] - margin, outline[2] + margin, outline[3] + margin)
    via_y = bridge_y + 0.285
    drawing.square("via1", 0.0, via_y, 0.15)
    drawing.box("met2", -0.25, via_y - 0.215, 0.25, via_y + 0.735)
    vcm_bottom = via_y + 0.485

    # DIVIDER WIRING
    places = {}
    for kind, net, x, end in divider:
        if kind == "sd" and net == "vss":
            drawing.box("met1", x - STUB_WIDTH / 2, end, x + STUB_WIDTH / 2, LOW_TAP_Y)
        elif kind == "sd":
            stub(drawing, x, end, DIVIDER_TRACKS[net] + 0.16, DIVIDER_TRACKS[net])
            places.setdefault(net, []).append(x)
        else:
            stub(drawing, x, DIVIDER_GATE_Y[net] - 0.16, end, DIVIDER_GATE_Y[net])
            places[net + " gate"] = x
    for net, metal in upper.items():
        x = (metal[0] + metal[2]) / 2
        stub(drawing, x, metal[3] - 0.3, DIVIDER_TRACKS[net] + 0.16, DIVIDER_TRACKS[net])
        places[net].append(x)
    places["vcm"].append(0.0)
    places["vref"].append(-EDGE + 0.4)
    for net, y in DIVIDER_TRACKS.items():
        track(drawing, y, min(places[net]) - 0.25, max(places[net]) + 0.25)
    track(drawing, DIVIDER_GATE_Y["vcm_enb"], -EDGE + 0.4, places["vcm_enb gate"] + 0.25)
    track(drawing, DIVIDER_GATE_Y["vcm_en"], places["vcm_en gate"] - 0.25, EDGE - 0.4)
    track(drawing, DIVIDER_GATE_Y["pdn"], places["pdn gate"] - 0.25, PDN_SPINE_X + 0.25)
    spine(drawing, 0.0, vcm_bottom - 0.25, TOP_TRACK_Y + 0.25, [vcm_bottom, DIVIDER_TRACKS["vcm"], TOP_TRACK_Y])
    spine(drawing, PDN_SPINE_X, DIVIDER_GATE_Y["pdn"] - 0.25, GATE_TRACKS["pdn"] + 0.25,
          [DIVIDER_GATE_Y["pdn"], GATE_TRACKS["pdn"]])

    # TAPS AND WELL
    # The two substrate taps are strapped in met1 and joined at both sides. The n-well's tap lies
    # above the pfet with no strap, under its stubs, and meets vdd at its outer end.
    for y in (LOW_TAP_Y, HIGH_TAP_Y):
        tap_strip(drawing, "p", -EDGE, EDGE, y, strap=True)
    for side in (-1, 1):
        drawing.box("met1", side * (EDGE - 0.1), LOW_TAP_Y - 0.13, side * (EDGE - 0.43), HIGH_TAP_Y + 0.13)
    well_right = PFET_X + pfet.extent + 0.3
    tap_strip(drawing, "n", -EDGE + 0.4, well_right, NTAP_Y)
    drawing.square("mcon", -EDGE + 0.8, NTAP_Y, 0.17)
    drawing.box("met1", -EDGE + 0.55, NTAP_Y - 0.15, -EDGE + 1.05, NTAP_Y + 0.15)
    well = TAP_WIDTH / 2 + 0.18
    drawing.box("nwell", -EDGE + 0.4 - 0.18, -0.18, well_right + 0.18, NTAP_Y + well)

    # LABELS
    for net, places_of_net in spines.items():
        drawing.label("met3", net, places_of_net[0], HIGH_TAP_Y + 0.2)
    drawing.label("met3", "vcm", 0.0, vcm_bottom)
    for net, y in GATE_TRACKS.items():
        drawing.label("met2", net, -EDGE + 0.5, y)
    drawing.label("met2", "vref", -EDGE + 0.5, DIVIDER_TRACKS["vref"])
    drawing.label("met2", "vcm_enb", -EDGE + 0.5, DIVIDER_GATE_Y["vcm_enb"])
    drawing.label("met2", "vcm_en", EDGE - 0.5, DIVIDER_GATE_Y["vcm_en"])
    drawing.label("met1", "vdd", -EDGE + 0.8, NTAP_Y)
    drawing.label("met1", "vss", 0.0, HIGH_TAP_Y)
    return drawing


if __name__ == "__main__":
    vcm_block().write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_vcm.gds")
