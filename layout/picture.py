# Picture of a drawn cell for the datasheet
# Run: klayout -zz -r layout/picture.py -rd input=build/gds/core.gds -rd output=doc/core_layout.png

import pya

PDK_ROOT = __import__("os").environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(input)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(output, 1000, 800)
