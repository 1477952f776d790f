import sys

from primitives import Drawing, tap_ring

# UNITS
SIDE = 32
PITCH_X = 3.0
PITCH_Y = 3.25
HALF = 0.75                  # capm half side
MARGIN = 0.14                # met3 beside the capm
STUB = 0.41                  # met3 past the capm at either end of a sheet
VIA_Y = HALF + 0.24          # via2 below the southern unit of a sheet
CUT = 0.2

# LINES, BARS AND EXITS
LANE = 0.6                   # widest pitch of the lines under a sheet
SPAN = 1.5                   # their spread, within the sheet
FAN = 0.5                    # the same lines below the array
JOG = 0.3                    # rise of each step of a line
JOIN = VIA_Y + 0.46          # first step below the array
LINE_WIDTH = 0.14
RISER_WIDTH = 0.3
BAR_TOP = -5.6
BAR_PITCH = 1.0
BAR_WIDTH = 0.3

# SHIELDS, TOP GRID AND RING
SHIELD = (1.27, 2.45)        # met2 on vss beyond the end rows, from the row's centre
SPINE_WIDTH = 0.4
RING = HALF + 0.9            # ring met3 past the dummy centres
TAP = HALF + 0.5

BARS = ["b1", "b2", "b3", "b4", "b5", "b6", "b7", "b8", "b9"]  # from the array down
EXITS = ["bd", "b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "b8", "b9"]  # west to east


# PLACEMENT
# Bits 9 to 6 take whole columns in adjacent pairs, the west half mirrored onto the east, so
# a sheet mostly has its own bit beside it. The pairs give bits 9 and 8 the mean squared
# distance of all columns from the centre, so a bowl-shaped gradient across the columns
# scales them alike. The other bits share columns 9 and 22 in runs, each column the point
# image of the other, with bit 0 at the south end of column 22.
WEST = ["b9", "b9", "b8", "b8", "b7", "b7", "b9", "b9", "b6", None, "b9", "b9", "b9", "b9", "b8", "b8"]
COLUMNS = WEST + WEST[::-1]
SHARED = COLUMNS.index(None)
RUNS = [("b1", 1), ("b4", 8), ("b3", 4), ("b2", 2), ("b5", 16), ("bd", 1)]  # column 9 from the south

# A run boundary and a line under the sheets both change top's coupling to a bit, so the
# bit-9 column beside each shared column breaks its sheet at the same rows and draws the
# same lines, and bit 9 carries what the rest carries.
COPIES = {10: 9, 21: 22}


def placement():
    units = {(i, j): net for i, net in enumerate(COLUMNS) if net for j in range(SIDE)}
    for j, net in enumerate(net for net, count in RUNS for _ in range(count)):
        units[SHARED, j] = net
        units[SIDE - 1 - SHARED, SIDE - 1 - j] = "b0" if net == "bd" else net
    assert len(units) == SIDE * SIDE
    for (i, j), net in units.items():
        partner = units[SIDE - 1 - i, SIDE - 1 - j]
        assert partner == net or {net, partner} == {"b0", "bd"}, (i, j)
    for k in range(10):
        assert list(units.values()).count(f"b{k}") == 2 ** k
    return units


def runs(units, i):
    """Column i as runs of one sheet from the south: [net, first row, last row]."""
    like = COPIES.get(i, i)
    found = []
    for j in range(SIDE):
        if found and units[like, j] == units[like, j - 1]:
            found[-1][2] = j
        else:
            found.append([units[i, j], j, j])
    return found


def pitch(count):
    return min(LANE, SPAN / (count - 1))


def spread(count, rank):
    """Offset of a line among count lines under a sheet: rank 0 in the middle, odd ranks
    to the west and even ranks to the east, so that a line added keeps the order."""
    if count < 2:
        return 0.0
    order = [other for other in range(count - 1, 0, -1) if other % 2] + [other for other in range(0, count, 2)]
    return (order.index(rank) - (count - 1) / 2) * pitch(count)


def levels(count):
    """Steps above a run's via at which the count lines passing it move over for one more,
    the eastward ones from the east end first, then the westward ones from the west end."""
    moves = [(spread(count + 1, rank) - spread(count, rank), spread(count, rank), rank) for rank in range(count)]
    order = sorted((move for move in moves if move[0] > 1e-6), key=lambda move: -move[1])
    order += sorted((move for move in moves if move[0] < -1e-6), key=lambda move: move[1])
    return {rank: len(order) - 1 - step for step, (_, _, rank) in enumerate(order)}


def array():
    drawing = Drawing("sar_dac_array")
    box = drawing.box
    units = placement()
    top_row = (SIDE - 1) * PITCH_Y
    tap_x = (-PITCH_X - TAP, SIDE * PITCH_X + TAP)

    # UNITS AND DUMMIES
    for i in range(-1, SIDE + 1):
        for j in range(-1, SIDE + 1):
            x, y = i * PITCH_X, j * PITCH_Y
            box("capm", x - HALF, y - HALF, x + HALF, y + HALF)
            drawing.cuts("via3", x - HALF + 0.14, y - HALF + 0.14, x + HALF - 0.14, y + HALF - 0.14, CUT, 0.4)
            if (i, j) in units:
                continue

            # A dummy ties its capm through a met4 patch to the ring beyond it. The patches
            # of the side columns stay narrow, so the row strips reach over the ring as they
            # reach over a column gap.
            dx = -1 if i < 0 else 1 if i >= SIDE else 0
            dy = 0 if dx else -1 if j < 0 else 1
            if dx:
                edge = x + dx * (HALF + 0.45)
                box("met4", x - dx * 0.465, y - HALF, edge + dx * 0.165, y + HALF)
                drawing.cuts("via3", edge - 0.1, y - 0.5, edge + 0.1, y + 0.5, CUT, 0.2)
            else:
                edge = y + dy * (HALF + 0.45)
                box("met4", x - HALF, y - dy * HALF, x + HALF, edge + dy * 0.165)
                drawing.cuts("via3", x - 0.5, edge - 0.1, x + 0.5, edge + 0.1, CUT, 0.2)

    # SHEETS
    # Every run of one net in a column is one met3 sheet, taken down at its south end. A
    # column of one run leaves through three vias on a riser. In a column of several runs
    # each run has a line of its own, and the lines of the upper runs pass under the lower
    # sheets, the longest in the middle. Just above each run's via the lines passing it step
    # aside for its line, so that they stay as far apart as the sheet allows. A via pad sits
    # a little outside its line, where no other line runs yet.
    half = LINE_WIDTH / 2
    lines = []
    gaps = []
    for i in range(SIDE):
        x = i * PITCH_X
        column = runs(units, i)
        count = len(column)
        for index, (net, first, last) in enumerate(column):
            south, north = first * PITCH_Y - HALF - STUB, last * PITCH_Y + HALF + STUB
            box("met3", x - HALF - MARGIN, south, x + HALF + MARGIN, north)
            end = first * PITCH_Y - VIA_Y
            if count == 1:
                drawing.cuts("via2", x - 0.6, end, x + 0.6, end, CUT, 0.2)
                drawing.cuts("via1", x - 0.6, end, x + 0.6, end, 0.15, 0.25)
                box("met2", x - 0.585, end - 0.14, x + 0.585, end + 0.14)
                box("met1", x - 0.53, end - 0.16, x + 0.53, end + 0.16)
                lines.append((net, x, end, RISER_WIDTH))
                continue
            rank = count - 1 - index
            here = x + spread(rank + 1, rank)
            via, pad = min(max(here, x - 0.55), x + 0.55), here + (0.04 if here >= x else -0.04)
            drawing.square("via2", via, end, CUT)
            box("met2", min(via - 0.185, pad - 0.16), end - 0.14, max(via + 0.185, pad + 0.16), end + 0.14)
            drawing.square("via1", pad, end, 0.15)
            box("met1", pad - 0.13, end - 0.16, pad + 0.13, end + 0.16)
            if index:
                gaps.append((i, first))

            for lower in range(index - 1, -1, -1):
                passing = count - 1 - lower
                step = x + spread(passing + 1, rank)
                if abs(step - here) > 1e-6:
                    level = column[lower][1] * PITCH_Y - VIA_Y + 0.37 + JOG * levels(passing)[rank]
                    box("met1", here - half, level - half, here + half, end)
                    box("met1", min(here, step) - half, level - half, max(here, step) + half, level + half)
                    here, end = step, level

            # Below the array the lines fan out, outermost first, for room at the bars. Lines
            # of a bit-9 copy join and leave on one riser.
            if i in COPIES:
                box("met1", here - half, -JOIN - half, here + half, end)
                if not index:
                    box("met1", x - SPAN / 2 - half, -JOIN - half, x + SPAN / 2 + half, -JOIN + half)
                    lines.append((net, x, -JOIN, RISER_WIDTH))
                continue
            offset = spread(count, rank) / pitch(count)
            turn = -JOIN - JOG * ((count - 1) / 2 - abs(offset))
            fan = x + offset * FAN
            box("met1", here - half, turn - half, here + half, end)
            box("met1", min(here, fan) - half, turn - half, max(here, fan) + half, turn + half)
            lines.append((net, fan, turn, LINE_WIDTH))

    # LINE SHIELDS
    # Lines crossing the gap at a run boundary would see the top grid, so met2 on vss covers
    # them there, clear of the next run's via. The patches of a column join a met2 tie in
    # a column gap, which runs to the shield strip of the nearer end. A shared column and
    # its bit-9 copy keep their ties on the sides away from each other.
    pairs = {**COPIES, **{column: copy for copy, column in COPIES.items()}}
    for i in sorted({column for column, _ in gaps}):
        x = i * PITCH_X
        tie = x + (1 if i > pairs.get(i, SIDE - 1 - i) else -1) * PITCH_X / 2
        spans = []
        for column, first in gaps:
            if column == i:
                low, high = first * PITCH_Y - PITCH_Y + HALF + STUB, first * PITCH_Y - VIA_Y - 0.28
                box("met2", min(x - 0.95, tie), low, max(x + 0.95, tie), high)
                spans += [low, high]
        if sum(spans) / len(spans) > top_row / 2:
            box("met2", tie - 0.15, min(spans), tie + 0.15, top_row + SHIELD[0])
        else:
            box("met2", tie - 0.15, -SHIELD[0], tie + 0.15, max(spans))
    for y, sign in ((0, -1), (top_row, 1)):
        low, high = sorted((y + sign * SHIELD[0], y + sign * SHIELD[1]))
        box("met2", tap_x[0] - 0.3, low, tap_x[1] + 0.3, high)
        for gap in range(SIDE + 1):
            drawing.square("via2", (gap - 0.5) * PITCH_X, y + sign * (SHIELD[1] - 0.19), CUT)
        for x in tap_x:
            drawing.cuts("via1", x, low + 0.3, x, high - 0.3, 0.15, 0.17)

    # BARS AND EXITS
    # A net with one line leaves on it. The others join on a met2 bar below the ring and
    # leave east of bit 0, one every column gap.
    bar_y = {net: BAR_TOP - index * BAR_PITCH for index, net in enumerate(BARS)}
    bottom = bar_y[BARS[-1]] - 1.5
    leaving = {net: sum(line[0] == net for line in lines) for net in EXITS}
    exit_x = {}
    for net, x, end, width in lines:
        if leaving[net] == 1:
            box("met1", x - width / 2, bottom, x + width / 2, end)
            exit_x[net] = x
            continue
        box("met1", x - width / 2, bar_y[net] - 0.16, x + width / 2, end)
        drawing.square("via1", x, bar_y[net], 0.15)
        box("met1", x - 0.13, bar_y[net] - 0.16, x + 0.13, bar_y[net] + 0.16)
    for index, (net, y) in enumerate(bar_y.items()):
        x = (SIDE - SHARED + 0.5 + index) * PITCH_X
        xs = [line[1] for line in lines if line[0] == net] + [x]
        box("met2", min(xs) - 0.2, y - BAR_WIDTH / 2, max(xs) + 0.2, y + BAR_WIDTH / 2)
        box("met1", x - RISER_WIDTH / 2, bottom, x + RISER_WIDTH / 2, y + 0.16)
        drawing.square("via1", x, y, 0.15)
        exit_x[net] = x
    assert sorted(exit_x, key=exit_x.get) == EXITS, exit_x
    for net, x in exit_x.items():
        drawing.label("met1", net, x, bottom + 0.15)

    # TOP GRID
    # Strips over the rows join the capm contacts, and spines in every column gap join the
    # strips, so every unit sees the same met4 about it. The spines stop at the dummies'
    # capm, because over the ring they only added load to vss and reached the bars.
    reach = PITCH_X - 0.465 - 0.3
    for j in range(SIDE):
        box("met4", -reach, j * PITCH_Y - HALF, (SIDE - 1) * PITCH_X + reach, j * PITCH_Y + HALF)
    for gap in range(SIDE + 1):
        x = (gap - 0.5) * PITCH_X
        box("met4", x - SPINE_WIDTH / 2, -PITCH_Y + HALF, x + SPINE_WIDTH / 2, SIDE * PITCH_Y - HALF)
    drawing.label("met4", "top", (SIDE / 2 - 0.5) * PITCH_X, SIDE * PITCH_Y - HALF - 0.2)

    # DUMMY RING AND SUBSTRATE
    # The ring's inner edge keeps the sheets' spacing to the dummies. The tap ties the
    # substrate to vss through the shield strips.
    west, east = -PITCH_X + HALF + MARGIN, SIDE * PITCH_X - HALF - MARGIN
    south, north = -PITCH_Y + HALF + STUB, SIDE * PITCH_Y - HALF - STUB
    outer = (-PITCH_X - RING, -PITCH_Y - RING, SIDE * PITCH_X + RING, SIDE * PITCH_Y + RING)
    box("met3", outer[0], outer[1], outer[2], south)
    box("met3", outer[0], north, outer[2], outer[3])
    box("met3", outer[0], outer[1], west, outer[3])
    box("met3", east, outer[1], outer[2], outer[3])
    tap_ring(drawing, "p", tap_x[0], bottom + 0.7, tap_x[1], SIDE * PITCH_Y + TAP, strap_sides=("left", "right"))
    drawing.label("met3", "vss", outer[0] + 0.3, outer[1] + 0.3)
    return drawing


if __name__ == "__main__":
    array().write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sar_dac_array.gds")
