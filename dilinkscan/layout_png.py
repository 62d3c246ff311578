"""Draws the routing layers of a GDS into a PNG; run with the Python that has the klayout module."""
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 560

# asap7 routing layers, drawing datatype, and their colours; M1 is left out, it is almost all
# inside the cells
METALS = {"M2": (20, 0x9fb4ff), "M3": (30, 0x7fd08f), "M4": (40, 0xf08080), "M5": (50, 0xe8c040),
          "M6": (60, 0xb070e0), "M7": (70, 0x30b0b0)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    layout = view.cellview(0).layout()
    for name, (number, colour) in METALS.items():
        if layout.find_layer(db.LayerInfo(number, 0)) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/0@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        properties.width = 0
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    if not any(layout.find_layer(db.LayerInfo(number, 0)) is not None for number, _ in METALS.values()):
        raise SystemExit(f"{gds}: no metal layer found")
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    sys.exit(main(*sys.argv[1:]))
