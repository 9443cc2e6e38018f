"""Draws doc/echora_core_layout.png from the built GDS of the core."""

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("64/20", "#80c080", "nwell"),
    ("65/20", "#30a030", "diffusion"),
    ("65/44", "#60c0c0", "tap"),
    ("66/20", "#d03030", "poly"),
    ("67/20", "#a070d0", "local interconnect"),
    ("68/20", "#4060e0", "metal1"),
    ("69/20", "#e0a020", "metal2"),
    ("70/20", "#20b0b0", "metal3"),
    ("71/20", "#c040c0", "metal4"),
    ("89/44", "#808080", "MIM"),
]


def main(gds, png, box=None, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.clear_layers()
    for spec, colour, name in LAYERS:
        layer, datatype = spec.split("/")
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    height = width
    bbox = view.box()
    if bbox.width() > 0:
        height = int(width * bbox.height() / bbox.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    box = [float(v) for v in sys.argv[3:7]] if len(sys.argv) >= 7 else None
    main(sys.argv[1], sys.argv[2], box)
