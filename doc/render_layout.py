"""Generates doc/lunmix_core_layout.png from the built GDS (make layout first)."""
import sys

import klayout.db as db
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

# LABELS
# Text and the point it names, in um; the text sits at the arrow's tail
LABELS = [
    ("R_B", (20.0, 80.0), (76.0, 80.0)),
    ("R_E", (18.0, 41.0), (76.0, 64.0)),
    ("Cin", (56.0, 46.0), (76.0, 46.0)),
    ("Cb", (60.0, 21.0), (76.0, 21.0)),
    ("M1 to M4, common centroid", (28.0, 1.0), (76.0, 1.0)),
    ("switching quad", (30.0, -11.0), (76.0, -11.0)),
]
SCALE_UM = 10.0
VIEW = (-42.0, -26.0, 100.0, 94.0)     # um, room for the labels on the right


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
    add_labels(view, lay)
    view.zoom_box(lay_box(*VIEW))
    view.save_image(png, width, height)


def add_labels(view, lay):
    view.set_config("ruler-color", "#000000")
    for text, point, tail in LABELS:
        arrow = lay.Annotation()
        arrow.p1 = klayout_point(*tail)
        arrow.p2 = klayout_point(*point)
        arrow.style = lay.Annotation.StyleArrowEnd
        arrow.outline = lay.Annotation.OutlineDiag
        arrow.fmt = text
        arrow.main_position = lay.Annotation.PositionP1
        view.insert_annotation(arrow)

    bar = lay.Annotation()
    bar.p1 = klayout_point(-35.0, -21.0)
    bar.p2 = klayout_point(-35.0 + SCALE_UM, -21.0)
    bar.style = lay.Annotation.StyleRuler
    bar.outline = lay.Annotation.OutlineDiag
    bar.fmt = f"{SCALE_UM:g} um"
    view.insert_annotation(bar)


def klayout_point(x, y):
    return db.DPoint(x, y)


def lay_box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    render(gds, png, 1000, 850)
