# Generates doc/cdac_layout.png from the GDS that make layout writes:
#   klayout -zz -r layout/cdac_png.py -rd gds=build/layout/cdac.gds -rd png=doc/cdac_layout.png
import os

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom to top: GDS layer, datatype, fill colour
SHOWN = [
    (1, 0, 0x00CC66),    # Activ
    (5, 0, 0xD02020),    # GatPoly
    (31, 0, 0x9999FF),   # NWell
    (8, 0, 0x3A6EA5),    # Metal1
    (10, 0, 0xC080FF),   # Metal2
    (30, 0, 0xFF8040),   # Metal3
    (50, 0, 0x40C0C0),   # Metal4
    (67, 0, 0xB0B0B0),   # Metal5
    (36, 0, 0xFF40A0),   # MIM
    (126, 0, 0xE0C040),  # TopMetal1
    (134, 0, 0x208020),  # TopMetal2
]

gds = os.path.abspath(gds)
png = os.path.abspath(png)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
for number, datatype, colour in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 2
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
