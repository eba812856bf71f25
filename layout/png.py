#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# png.py: picture of a sky130 GDS for the datasheet
# ------------------------------------------------------------------------------

import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    import pya as db
    import pya as lay

# ---- layers ------------------------------------------------------------------
# Drawn in this order, so the upper layers cover the lower ones. Dither patterns:
# 0 solid, 1 hollow, 2-3 dotted, 5-8 hatched.
LAYERS = [
    # name     layer  type  colour     dither
    ("nwell",    64,   20,  "#d8c8a0",  3),
    ("diff",     65,   20,  "#30a030",  0),
    ("tap",      65,   44,  "#60c060",  0),
    ("poly",     66,   20,  "#d02020",  0),
    ("res",      66,   13,  "#ff80c0",  0),
    ("li",       67,   20,  "#a060d0",  7),
    ("met1",     68,   20,  "#3060ff",  5),
    ("met2",     69,   20,  "#e040e0",  6),
    ("met3",     70,   20,  "#20b0b0",  8),
    ("mim",      89,   44,  "#ffb000",  2),
    ("met4",     71,   20,  "#707070",  5),
    ("met5",     72,   20,  "#c0a000",  6),
]

WIDTH_PX = 800
HEIGHT_MAX_PX = 1000


def arguments():
    """GDS in and PNG out, from the command line or klayout's -rd gds=... png=..."""
    given = globals()
    if "gds" in given and "png" in given:
        return given["gds"], given["png"]
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds PICTURE.png")
    return sys.argv[1], sys.argv[2]


def ruler(view, start, end, label):
    """A dimension line with its length as text."""
    mark = lay.Annotation()
    mark.p1 = start
    mark.p2 = end
    mark.fmt = label
    mark.style = lay.Annotation.StyleArrowBoth
    mark.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(mark)


def main():
    gds, png = arguments()
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("ruler-color", "#000000"), ("text-visible", "false"),
                       ("cell-box-visible", "false")):
        view.set_config(key, value)
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.select_cell(top.cell_index(), index)

    # layer table
    for name, layer, datatype, colour, dither in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    # rulers and picture
    box = top.dbbox()
    left_px, bottom_px, edge_px = 100, 45, 15
    scale = min((WIDTH_PX - left_px - edge_px) / box.width(),
                (HEIGHT_MAX_PX - bottom_px - edge_px) / box.height())
    frame = db.DBox(box.left - left_px / scale, box.bottom - bottom_px / scale,
                    box.left + (WIDTH_PX - left_px) / scale, box.top + edge_px / scale)
    height_px = round(frame.height() * scale)
    below = box.bottom - 0.5 * bottom_px / scale
    aside = box.left - 0.2 * left_px / scale
    ruler(view, db.DPoint(box.left, below), db.DPoint(box.right, below),
          f"{box.width():.1f} um")
    ruler(view, db.DPoint(aside, box.bottom), db.DPoint(aside, box.top),
          f"{box.height():.1f} um")
    view.save_image_with_options(png, WIDTH_PX, height_px, 0, 1, 0, frame, False)


main()
