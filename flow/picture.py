# Routed control logic picture

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout", "asap7.lyp")
WIDTH = 900
HEIGHT = 900

gds = globals().get("gds")
out = globals().get("out")
if not gds or not out:
    raise SystemExit("picture.py needs -rd gds=GDS -rd out=PNG")
if not os.path.isfile(gds):
    raise SystemExit(f"picture.py: no GDS at {gds}")

# Load the layout with the platform's layer names
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Show the drawn routing layers in colours of their own, and hide the rest
colours = {"M1": 0x4f6d8a, "M2": 0x2e86c1, "M3": 0xc0392b, "M4": 0x27ae60, "M5": 0x8e44ad,
           "M6": 0xd68910, "M7": 0x17a589, "V1": 0x1b2631, "V2": 0x1b2631, "V3": 0x1b2631,
           "V4": 0x1b2631, "V5": 0x1b2631, "V6": 0x1b2631}
shown = 0
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    words = properties.name.split()
    layer = words[3] if len(words) >= 5 and words[4] == "drawing" else ""
    properties.visible = layer in colours
    if layer in colours:
        shown += 1
        properties.fill_color = colours[layer]
        properties.frame_color = colours[layer]
        properties.dither_pattern = 1 if layer.startswith("V") else 5
    view.set_layer_properties(iterator, properties)
    iterator.next()
if shown != len(colours):
    raise SystemExit(f"picture.py: found {shown} of the {len(colours)} routing layers in {LAYER_PROPERTIES}")

# Draw the whole block. make flow generates doc/plots/routed_logic.png
# here, so rerun it rather than edit the picture.
view.zoom_fit()
view.save_image(out, WIDTH, HEIGHT)
print(f"picture.py: wrote {out}")
