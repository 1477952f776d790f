import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from plot_layout import open_view, show  # noqa: E402
from sar_dac_array import HALF, PITCH_X, PITCH_Y, SIDE, placement  # noqa: E402

BITS = {"b9": 0x1f77b4, "b8": 0xff7f0e, "b7": 0x2ca02c, "b6": 0xd62728, "b5": 0x9467bd, "b4": 0x8c564b,
        "b3": 0xe377c2, "b2": 0xbcbd22, "b1": 0x17becf, "b0": 0x000000, "bd": 0x7f7f7f}
CONTEXT = [("met3", 70, 20, 0xd8d8d8, 0), ("met2", 69, 20, 0xe0a060, 1), ("met1", 68, 20, 0x303030, 1)]


def plot(gds, png, height=900):
    view = open_view(gds)
    layout = view.cellview(0).layout()
    top = layout.top_cell()

    for name, layer, datatype, colour, pattern in CONTEXT:
        show(view, f"{layer}/{datatype}", name, colour, pattern)

    # UNITS BY BIT AND THE LEGEND
    units = placement()
    legend_x = (SIDE + 2.5) * PITCH_X
    for index, (bit, colour) in enumerate(BITS.items()):
        shapes = top.shapes(layout.layer(200 + index, 0))
        for (i, j), net in units.items():
            if net == bit:
                x, y = i * PITCH_X, j * PITCH_Y
                shapes.insert(db.DBox(x - HALF, y - HALF, x + HALF, y + HALF))
        y = (SIDE - 1 - 2 * index) * PITCH_Y
        shapes.insert(db.DBox(legend_x, y - HALF, legend_x + 2 * HALF, y + HALF))
        shapes.insert(db.DText(bit, legend_x + 2 * HALF + 1.0, y))
        show(view, f"{200 + index}/0", bit, colour, 0)

    view.max_hier()
    box = top.dbbox().enlarged(1.0, 1.0)
    box = db.DBox(box.left, box.bottom, legend_x + 12.0, box.top)
    view.zoom_box(box)
    view.save_image(png, int(height * box.width() / box.height()), height)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
