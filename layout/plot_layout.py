import sys

import klayout.lay as lay

# Drawn from the bottom up, so upper metals cover what they cross.
STYLE = [
    ("nwell", 64, 20, 0xd0d0a0, 12),
    ("diff", 65, 20, 0x20a020, 0),
    ("tap", 65, 44, 0x208020, 0),
    ("poly", 66, 20, 0xd03030, 0),
    ("li", 67, 20, 0x9050d0, 5),
    ("met1", 68, 20, 0x3060f0, 5),
    ("met2", 69, 20, 0xe08020, 9),
    ("met3", 70, 20, 0x20b0b0, 10),
    ("capm", 89, 44, 0xb02060, 2),
    ("met4", 71, 20, 0x606060, 11),
]


def open_view(gds):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, False)
    view.clear_layers()
    return view


def show(view, source, name, colour, pattern, transparent=False):
    props = lay.LayerPropertiesNode()
    props.source = source
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = transparent
    view.insert_layer(view.end_layers(), props)


def plot(gds, png, height=1200):
    view = open_view(gds)
    for name, layer, datatype, colour, pattern in STYLE:
        show(view, f"{layer}/{datatype}", name, colour, pattern, transparent=True)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    view.save_image(png, int(height * box.width() / box.height()), height)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:4]))
