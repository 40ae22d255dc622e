#!/usr/bin/env python3
"""Draws the picture of a drawn cell from its GDS, by default doc/img/layout_core.png from the core's."""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gastrimamp_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/img/layout_core.png"

# layer, datatype, colour, dither pattern
LAYERS = [
    (64, 18, 0xc0c0ff, 9),   # deep nwell
    (64, 20, 0x9090ff, 5),   # nwell
    (65, 20, 0x00c000, 0),   # diffusion
    (66, 20, 0xff0000, 0),   # poly
    (67, 20, 0x8080a0, 5),   # li
    (68, 20, 0x3060ff, 5),   # met1
    (69, 20, 0xd000d0, 5),   # met2
    (70, 20, 0x00b0b0, 5),   # met3
    (89, 44, 0xffa000, 9),   # capm
    (71, 20, 0x806000, 5),   # met4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, dither in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

# A cell wider than 4:3 keeps the width and loses height, so the picture has no empty band.
box = view.active_cellview().cell.dbbox()
height = min(900, round(1200 * box.height() / box.width()) + 40)
view.save_image(PNG, 1200, height)
