# Picture of a layout for the datasheet
# Run: klayout -zz -r layout/picture.py -rd input=build/gds/core.gds -rd output=doc/core_layout.png
# Optional: -rd width=640 -rd height=640 -rd text=false (pin names off for a routed block)

import os

import pya

LAYER_PROPERTIES = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
settings = globals()

view = pya.LayoutView()
view.load_layout(input)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", settings.get("text", "true"))
view.max_hier()
view.zoom_fit()
view.save_image(output, int(settings.get("width", 1000)), int(settings.get("height", 800)))
