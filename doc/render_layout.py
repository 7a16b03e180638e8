"""Generates doc/lunmix_core_layout.png from the built GDS (make layout first)."""
import sys

import klayout.lay as lay

GDS = "build/layout/lunmix_core.gds"
PNG = "doc/lunmix_core_layout.png"

# LAYERS
# GDS layer and datatype, fill colour, drawn bottom to top
LAYERS = [
    ((64, 20), 0x9fb8d0, "nwell"),
    ((65, 20), 0x40c040, "diff"),
    ((65, 44), 0x40c040, "tap"),
    ((66, 20), 0xd04040, "poly"),
    ((66, 13), 0xf0a0a0, "poly resistor"),
    ((67, 20), 0x8a6fd0, "li1"),
    ((68, 20), 0x3070f0, "met1"),
    ((69, 20), 0xe0a020, "met2"),
    ((70, 20), 0x20c0c0, "met3"),
    ((89, 44), 0x808080, "capm"),
    ((71, 20), 0xc040c0, "met4"),
]


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    render(gds, png, 1000, 1100)
