import sys

from primitives import IMPLANT, Drawing, tap_strip

# ROW (um from the bottom edge)
# From the bottom: the vss rail, the nfets, the output joins, the gate contacts, the pfets and
# the vdd rail. The devices are wired in li, which leaves met1 over them free for tracks.
VSS_Y = 0.35
N_BOTTOM = 0.85
N_HEIGHT = 1.5
JOIN_Y = N_BOTTOM + N_HEIGHT + 0.35
PAD_Y = JOIN_Y + 0.55
P_BOTTOM = PAD_Y + 0.4
P_TOP = P_BOTTOM + 3.0
WELL_BOTTOM = P_BOTTOM - 0.55
VDD_Y = P_TOP + 0.5
TOP = VDD_Y + 0.4
N_TRACKS = [N_BOTTOM + 0.25 + 0.5 * index for index in range(3)]
P_TRACKS = [P_BOTTOM + 0.25 + 0.5 * index for index in range(6)]
RAIL = 0.48

# DEVICES
L_N, L_P = 0.15, 0.2
SD = 0.40           # contacted source or drain of a device drawn along the row
OUTER = 0.5         # diffusion beyond an outer gate's centre
CONTACT = 0.3       # outer contact column from the gate's centre
ENDCAP = 0.13
GAP = 0.35          # between the diffusions of two gates
WIDE_GAP = 1.2      # before and between the devices drawn along the row

# GATE KINDS
# Gate pitches, the nets of the nfet and pfet columns (None for a stack node), each input's
# contact from its gate's centre, and the output's column. The gates keep the schematic's
# stack order, which holds the clock beside the rail in the nand and beside the output in the nors.
KINDS = {
    "inverter": ([], ["vss", "y"], ["vdd", "y"], [-0.3], 1),
    "nand2": ([0.6], ["vss", None, "y"], ["vdd", "y", "vdd"], [-0.3, 0.3], 1),
    "nor2": ([0.75], ["y", "vss", "y"], ["y", None, "vdd"], [0.265, 0.3], 0),
    "nor3": ([0.75, 0.75], ["y", "vss", "y", "vss"], ["y", None, None, "vdd"], [0.265, 0.265, 0.3], 0),
}

# ROUTES
# Inputs leave in met2 at the bottom edge and outputs at the top, and a net between two
# neighbouring inverters is a met1 jumper. The nets below run on met1 tracks over the nfets
# (clk) or the pfets. clk_gb takes a track because its nand's second contact blocks a jumper.
TRACKS = {
    "clk": N_TRACKS[0],
    "gate_off": P_TRACKS[0], "gate_on": P_TRACKS[1], "reset": P_TRACKS[2],
    "set": P_TRACKS[3], "enable_b": P_TRACKS[4], "enable": P_TRACKS[5],
    "clk_gb": P_TRACKS[0], "trk_int": P_TRACKS[0], "trkb_int": P_TRACKS[1],
}


# ROW CONTENTS
# Side p's driver gates in the drivers row's order, the common mode, the comparator, the clock
# gate, the samplers and side n's driver gates mirrored. A wide inverter has its gates along the row.
def driver_gates(side, bits):
    high, low = ("phi", "plo") if side == "p" else ("nhi", "nlo")
    for bit in bits:
        wn, wp = {8: (0.5, 1), 9: (1, 2)}.get(bit, (0.42, 0.84))
        yield "inverter", [f"c_{high}{bit}"], f"pg_{side}{bit}", wn, wp
        yield "inverter", [f"c_{low}{bit}"], f"ng_{side}{bit}_int", 0.42, 0.84
        yield "inverter", [f"ng_{side}{bit}_int"], f"ng_{side}{bit}", wn, wp


COMMON_MODE = [
    ("inverter", ["c_top"], "top_en_int", 0.42, 0.84), ("inverter", ["top_en_int"], "top_en", 1.5, 3),
    ("inverter", ["c_shrt"], "shrt_en_int", 0.42, 0.84), ("inverter", ["shrt_en_int"], "shrt_en", 0.84, 1.68),
    ("inverter", ["c_vcm"], "vcm_enb", 0.42, 0.84), ("inverter", ["c_vcm"], "vcm_en_int", 0.42, 0.84),
    ("inverter", ["vcm_en_int"], "vcm_en", 0.42, 0.84),
    ("inverter", ["c_pdn"], "pdn_int", 0.42, 0.84), ("inverter", ["pdn_int"], "pdn", 0.42, 0.84),
]
COMPARATOR = [
    ("inverter", ["c_cmp"], "cmp_clk_int", 0.42, 0.84), ("inverter", ["cmp_clk_int"], "cmp_clk", 0.84, 1.68),
    ("inverter", ["c_rst"], "cmp_rst_int", 0.42, 0.84), ("inverter", ["cmp_rst_int"], "cmp_rst", 0.84, 1.68),
]
CLOCK_GATE = [
    ("nand2", ["pd", "c_idle"], "enable", 0.42, 0.42), ("inverter", ["enable"], "enable_b", 0.42, 0.42),
    ("nor2", ["set", "gate_on"], "gate_off", 0.42, 0.84), ("nor2", ["reset", "gate_off"], "gate_on", 0.42, 0.84),
    ("nor3", ["clk", "enable_b", "gate_on"], "set", 0.42, 1), ("nor3", ["clk", "enable", "gate_off"], "reset", 0.42, 1),
    ("nand2", ["clk", "gate_on"], "clk_gb", 1, 1), ("inverter", ["clk_gb"], "clk_g", 1.5, 3),
]
SAMPLERS = [
    ("inverter", ["c_trk"], "trk_int", 1, 2),
    ("wide", ["trk_int"], "trkb_int", 2, 4, 1), ("wide", ["trk_int"], "trk", 2, 4, 2),
    ("wide", ["trkb_int"], "trkb", 4, 8, 2),
]
ROW = (list(driver_gates("p", [9, 8, 7, 6, 5, 4, 3, 2, 1, 0, 10])) + COMMON_MODE + COMPARATOR + CLOCK_GATE
       + SAMPLERS + list(driver_gates("n", [10, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9])))


def landing(drawing, x, y):
    drawing.square("mcon", x, y, 0.17)
    drawing.square("met1", x, y, 0.32)


def contact_column(drawing, x, low, high):
    """Licons up a source or drain column. Returns the ends of the li that covers them."""
    licons = drawing.cuts("licon", x, low + 0.06, x, high - 0.06, 0.17, 0.17)
    return min(y for _, y in licons) - 0.185, max(y for _, y in licons) + 0.185


def gate(drawing, x, kind, inputs, output, wn, wp):
    """A gate with its diffusion from x. Returns its right edge and its pins as (net, x, y)."""
    pitches, n_nets, p_nets, pads, out_column = KINDS[kind]
    lines = [x + OUTER]
    for pitch in pitches:
        lines.append(lines[-1] + pitch)
    right = lines[-1] + OUTER
    columns = [lines[0] - CONTACT] + [(a + b) / 2 for a, b in zip(lines, lines[1:])] + [lines[-1] + CONTACT]
    n_low, n_high = N_BOTTOM, N_BOTTOM + wn
    p_low, p_high = P_TOP - wp, P_TOP
    drawing.box("diff", x, n_low, right, n_high)
    drawing.box("diff", x, p_low, right, p_high)

    # GATES AND THEIR CONTACTS
    pins = []
    for centre, offset, net in zip(lines, pads, inputs):
        drawing.box("poly", centre - L_N / 2, n_low - ENDCAP, centre + L_N / 2, p_high + ENDCAP)
        drawing.box("poly", centre - L_P / 2, PAD_Y, centre + L_P / 2, p_high + ENDCAP)
        pad = centre + offset
        drawing.box("poly", min(pad - 0.165, centre), PAD_Y - 0.165, max(pad + 0.165, centre), PAD_Y + 0.165)
        drawing.square("licon", pad, PAD_Y, 0.17)
        drawing.box("li", pad - 0.165, PAD_Y - 0.125, pad + 0.165, PAD_Y + 0.125)
        landing(drawing, pad, PAD_Y)
        pins.append(("in", net, pad, PAD_Y))

    # SOURCES AND DRAINS
    for cx, n_net, p_net in zip(columns, n_nets, p_nets):
        if n_net:
            low, high = contact_column(drawing, cx, n_low, n_high)
            top = high if n_net == "vss" else JOIN_Y + 0.085
            drawing.box("li", cx - 0.085, VSS_Y if n_net == "vss" else low, cx + 0.085, top)
        if p_net:
            low, high = contact_column(drawing, cx, p_low, p_high)
            bottom = low if p_net == "vdd" else JOIN_Y - 0.085
            drawing.box("li", cx - 0.085, bottom, cx + 0.085, VDD_Y if p_net == "vdd" else high)
    drains = [cx for cx, n_net, p_net in zip(columns, n_nets, p_nets) if "y" in (n_net, p_net)]
    drawing.box("li", min(drains) - 0.085, JOIN_Y - 0.085, max(drains) + 0.085, JOIN_Y + 0.085)
    landing(drawing, columns[out_column], JOIN_Y)
    pins.append(("out", output, columns[out_column], JOIN_Y))
    return right, pins


def along(drawing, x, width, length, stripes, upward, edge, rail_y):
    """A MOS with its gates along the row and its diffusion from x, in stripes of source or
    drain counted from the rail's side. Returns the gate contact and the output stripe's
    centre height."""
    pitch = SD + length
    step = 1 if upward else -1
    centres = [edge + step * (SD / 2 + index * pitch) for index in range(len(stripes))]
    gates = [(centre + step * SD / 2, centre + step * (SD / 2 + length)) for centre in centres[:-1]]
    right = x + width
    drawing.box("diff", x, edge, right, centres[-1] + step * SD / 2)

    # GATES AND THEIR BAR
    # The gates meet in a poly bar beyond the diffusion's left end, where the contact sits.
    middle = (min(map(min, gates)) + max(map(max, gates))) / 2
    bar = x - 0.335
    for low, high in gates:
        drawing.box("poly", x - 0.5, low, right + ENDCAP, high)
    drawing.box("poly", x - 0.5, min(min(map(min, gates)), middle - 0.165), x - 0.17,
                max(max(map(max, gates)), middle + 0.165))
    drawing.square("licon", bar, middle, 0.17)
    drawing.square("npc", bar, middle, 0.37)
    drawing.box("li", bar - 0.125, middle - 0.165, bar + 0.125, middle + 0.165)
    landing(drawing, bar, middle)

    # STRIPES
    # The stripe nearest the rail joins it through an li sheet, and a far rail stripe
    # through an li loop round the right end.
    output = None
    for index, (net, centre) in enumerate(zip(stripes, centres)):
        licons = drawing.cuts("licon", x + 0.12, centre, right - 0.12, centre, 0.17, 0.17)
        left_end = min(cx for cx, _ in licons) - 0.165
        right_end = max(cx for cx, _ in licons) + 0.165
        if net != "y":
            if index == 0:
                drawing.box("li", left_end, centre + step * 0.085, right_end, rail_y)
            else:
                drawing.box("li", left_end, centre - 0.085, right + 0.48, centre + 0.085)
                drawing.box("li", right + 0.25, centre, right + 0.48, rail_y)
        else:
            drawing.box("li", left_end, centre - 0.085, right_end, centre + 0.085)
            output = centre
    return (bar, middle), output


def wide_inverter(drawing, x, inputs, output, wn, wp, units):
    """An inverter drawn with its gates along the row, nfet below and pfet above. Returns its
    right edge and its pins."""
    stripes = ["rail", "y", "rail"] if units == 2 else ["rail", "y"]
    n_gate, n_out = along(drawing, x, wn, L_N, stripes, True, N_BOTTOM, VSS_Y)
    p_gate, p_out = along(drawing, x, wp, L_P, stripes, False, P_TOP, VDD_Y)
    out_x = x + min(wn, wp) / 2
    for point in (n_out, p_out):
        landing(drawing, out_x, point)
    pins = [("in", inputs[0], *n_gate), ("in", inputs[0], *p_gate), ("out", output, out_x, n_out),
            ("out", output, out_x, p_out)]
    return x + max(wn, wp) + (0.48 if units == 2 else 0), pins


def stub(drawing, x, y, end):
    """Met2 from a landing at (x, y) to end: a track, with its via, or an edge of the cell."""
    drawing.square("via1", x, y, 0.15)
    ends = [y - 0.16, y + 0.16]
    if end in (0.0, TOP):
        ends.append(end)
    else:
        drawing.square("via1", x, end, 0.15)
        ends += [end - 0.16, end + 0.16]
    drawing.box("met2", x - 0.13, min(ends), x + 0.13, max(ends))


def route(drawing, net, pins):
    """Wires one net. Returns its port labels as (layer, x, y)."""
    inputs = [(x, y) for direction, _, x, y in pins if direction == "in"]
    outputs = [(x, y) for direction, _, x, y in pins if direction == "out"]
    if net in TRACKS:
        track = TRACKS[net]
        for x, y in inputs + outputs:
            stub(drawing, x, y, track)
        xs = [x for x, _ in inputs + outputs]
        drawing.box("met1", min(xs) - 0.16, track - 0.13, max(xs) + 0.16, track + 0.13)
        if not outputs:
            x = inputs[0][0]
            stub(drawing, x, track, 0.0)
            return [(x, 0.1)]
        return []
    if not outputs:
        xs = [x for x, _ in inputs]
        drawing.box("met1", min(xs) - 0.16, PAD_Y - 0.16, max(xs) + 0.16, PAD_Y + 0.16)
        stub(drawing, xs[0], PAD_Y, 0.0)
        return [(xs[0], 0.1)]
    if not inputs:
        for x, y in outputs:
            stub(drawing, x, y, TOP)
        return [(outputs[0][0], TOP - 0.1)]

    # JUMPER
    (out_x, _), (in_x, _) = outputs[0], inputs[0]
    assert len(outputs) == 1 and len(inputs) == 1, net
    drawing.box("met1", out_x - 0.16, JOIN_Y - 0.16, out_x + 0.16, PAD_Y + 0.16)
    drawing.box("met1", min(out_x, in_x) - 0.16, PAD_Y - 0.16, max(out_x, in_x) + 0.16, PAD_Y + 0.16)
    return []


def buffers():
    drawing = Drawing("sar_buffers")

    # GATES
    x, nets, previous = 0.6, {}, None
    for item in ROW:
        kind = item[0]
        if kind == "wide" or previous == "wide":
            x += WIDE_GAP - GAP
        if kind == "wide":
            right, pins = wide_inverter(drawing, x, *item[1:])
        else:
            right, pins = gate(drawing, x, *item)
        for pin in pins:
            nets.setdefault(pin[1], []).append(pin)
        x, previous = right + GAP, kind
    left, right = 0.6, x - GAP

    # WIRING
    labels = []
    for net, pins in nets.items():
        labels += [(net, x, y) for x, y in route(drawing, net, pins)]

    # IMPLANTS, NPC AND WELL
    drawing.box("nsdm", left - IMPLANT, N_BOTTOM - IMPLANT, right + IMPLANT, N_BOTTOM + N_HEIGHT + IMPLANT)
    drawing.box("psdm", left - IMPLANT, P_BOTTOM - IMPLANT, right + IMPLANT, P_TOP + IMPLANT)
    drawing.box("npc", left - 0.1, PAD_Y - 0.185, right + 0.1, PAD_Y + 0.185)
    drawing.box("nwell", 0.0, WELL_BOTTOM, right + 0.6, TOP - 0.015)

    # RAILS
    tap_strip(drawing, "p", 0.2, right + 0.4, VSS_Y, strap=True)
    tap_strip(drawing, "n", 0.2, right + 0.4, VDD_Y, strap=True)
    for y in (VSS_Y, VDD_Y):
        drawing.box("met1", 0.0, y - RAIL / 2, right + 0.6, y + RAIL / 2)

    # LABELS
    # The inner nets are labelled too, since the power-down bench probes them.
    for net, x, y in labels:
        drawing.label("met2", net, x, y)
    drawing.label("met1", "vss", 0.2, VSS_Y)
    drawing.label("met1", "vdd", 0.2, VDD_Y)
    for net, pins in nets.items():
        if net not in (label[0] for label in labels):
            _, _, x, y = [pin for pin in pins if pin[0] == "out"][0]
            drawing.label("met1", net, x, y)
    return drawing


if __name__ == "__main__":
    buffers().write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_buffers.gds")
