import os

import pya

# run by klayout -zz with -rd gds=... -rd png=...
WIDTH_PX = 1200
HIDDEN = {(63, 0), (51, 0), (52, 0), (14, 0), (7, 0), (111, 0), (28, 0), (26, 0), (40, 0)}
LABELS = {(10, 2), (134, 2), (8, 25)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
for layer in view.each_layer():
    spec = (layer.source_layer, layer.source_datatype)
    layer.visible = spec in LABELS or (spec not in HIDDEN and layer.source_datatype == 0)
    layer.dither_pattern = 1 if spec in {(134, 0), (126, 0)} else layer.dither_pattern
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.5")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
height_px = int(WIDTH_PX * extent.height() / extent.width())
view.save_image(png, WIDTH_PX, height_px)
