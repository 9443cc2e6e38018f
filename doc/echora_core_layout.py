"""Draws doc/echora_core_layout.png from the built GDS of the core."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, fill pattern (0 solid, 1 hollow, 5 light hatch), name
LAYERS = [
    ("64/20", "#a0d8a0", 1, "nwell"),
    ("65/20", "#30a030", 0, "diffusion"),
    ("65/44", "#60c0c0", 0, "tap"),
    ("66/20", "#d03030", 0, "poly"),
    ("67/20", "#a070d0", 1, "local interconnect"),
    ("68/20", "#4060e0", 5, "metal1"),
    ("69/20", "#e0a020", 0, "metal2"),
    ("70/20", "#20b0b0", 0, "metal3"),
    ("71/20", "#c040c0", 1, "metal4"),
    ("89/44", "#808080", 5, "MIM"),
]

MARGIN = 5.0


def main(gds, png, box=None, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.clear_layers()
    for spec, colour, pattern, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{spec}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # Size the picture to the drawing, so no band of white is left around it.
    if box:
        area = db.DBox(*box)
    else:
        top = view.cellview(0).layout().top_cell()
        area = top.dbbox().enlarged(MARGIN, MARGIN)
    height = int(width * area.height() / area.width())
    view.zoom_box(area)
    view.save_image(png, width, height)


if __name__ == "__main__":
    box = [float(v) for v in sys.argv[3:7]] if len(sys.argv) >= 7 else None
    main(sys.argv[1], sys.argv[2], box)
