import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# IHP SG13G2 layer numbers: Activ, GatPoly, Metal1 to Metal4, NWell.
colours = {
    (31, 0): 0xd0d0ff,
    (1, 0): 0x00c000,
    (5, 0): 0xe00000,
    (8, 0): 0x4060ff,
    (10, 0): 0xc000c0,
    (30, 0): 0x00b0b0,
    (50, 0): 0xc08000,
}

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
for (layer, datatype), colour in colours.items():
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if layer in (1, 31) else 5
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, width, width * 3 // 10)
