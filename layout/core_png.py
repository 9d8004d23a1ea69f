import os
import pya

gds = os.environ.get("CLAVIK_GDS", "build/gds/clavik_core.gds")
png = os.environ.get("CLAVIK_PNG", "doc/core_layout.png")

# drawing layers only, lower layers first
COLOURS = [((1, 0), 0x30a030), ((5, 0), 0xd02020), ((8, 0), 0x2040d0), ((10, 0), 0xa040c0), ((30, 0), 0x20a0a0),
           ((50, 0), 0xc08020), ((67, 0), 0x808080), ((36, 0), 0xe0c000), ((126, 0), 0xe07070)]

view = pya.LayoutView()
view.load_layout(gds)
view.clear_layers()
for (layer, datatype), colour in COLOURS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 1000, 640, 0, 0, 0, pya.DBox(), False)
