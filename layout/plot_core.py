# ANCREL layout picture
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = globals().get("gds") or os.path.join(ROOT, "build/layout/ancrel_core.gds")
PNG = globals().get("png") or os.path.join(ROOT, "doc/core_layout.png")
WIDTH, HEIGHT = int(globals().get("width") or 640), int(globals().get("height") or 1000)
# layer, colour, stipple (0 solid, 1 hollow, 2 and up hatched)
SHOWN = [((31, 0), 0xc8e6c9, 0), ((1, 0), 0x43a047, 0), ((5, 0), 0xe53935, 0), ((8, 0), 0x1e88e5, 2),
         ((10, 0), 0x8e24aa, 2), ((30, 0), 0xfb8c00, 2), ((50, 0), 0x6d4c41, 2), ((67, 0), 0x00acc1, 1),
         ((36, 0), 0x00838f, 1), ((126, 0), 0x546e7a, 1)]

# show the main layers over a white ground
view = pya.LayoutView()
view.load_layout(GDS, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for (number, datatype), colour, stipple in SHOWN:
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

print(f"plot_core: {GDS} -> {PNG}")
view.save_image_with_options(PNG, WIDTH, HEIGHT, 0, 0, 0, pya.DBox(), False)
