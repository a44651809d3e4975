# Picture of a drawn cell for the docs (make pictures): klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG
import os

import pya

# drawing layers shown, bottom up: deep n-well, n-well, diffusion, poly, li, metal1 to metal4, MIM
LAYERS = [
    ("64/18", "#8080ff", 0), ("64/20", "#4040c0", 0), ("65/20", "#20a020", 1), ("65/44", "#c0c000", 1),
    ("66/20", "#d02020", 1), ("67/20", "#a050c0", 2), ("68/20", "#3060ff", 2), ("69/20", "#c060c0", 2),
    ("70/20", "#20b0b0", 2), ("71/20", "#e0a000", 2), ("89/44", "#ff6060", 3),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
for source, color, pattern in LAYERS:
    layer, datatype = source.split("/")
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = properties.frame_color = int(color[1:], 16)
    properties.dither_pattern = [5, 9, 3, 1][pattern]
    view.insert_layer(view.end_layers(), properties)
view.remove_unused_layers()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1200, 900)
