# ---------------------------------------------------------------------------
# layout_plot.py: KLayout render of the routed lane_logic GDS
# ---------------------------------------------------------------------------
# Run as: klayout -b -r layout_plot.py -rd gds=6_final.gds -rd png=layout.png
import pya

WIDTH  = 700
HEIGHT = 700

# routing layers of the ASAP7 GDS, datatype 0, and their colours
LAYERS = {
    "M1": (19, 0x3060ff),
    "M2": (20, 0xff4040),
    "M3": (30, 0x30c030),
    "M4": (40, 0xc0a000),
    "M5": (50, 0xc040c0),
    "M6": (60, 0x00b0b0),
    "M7": (70, 0xff8000),
}

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# routing layers only, drawn on top of each other
view.clear_layers()
for name, (layer, colour) in LAYERS.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/0@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
