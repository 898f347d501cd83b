# Picture of the routed phase meter for the datasheet, from the flow's GDS
# Run: klayout -zz -r flow/picture.py -rd input=build/flow/.../6_final.gds -rd output=doc/phase_meter_layout.png

import os

import pya

LAYER_PROPERTIES = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(input)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# the cells' own pin names bury the routing at this size
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(output, 640, 640)
