"""Picture of the drawn core: $PYTHON_EXE scripts/core_png.py GDS LYP PNG"""
import sys

import klayout.lay as lay

gds, layer_properties, png = sys.argv[1:4]

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()

# Diffusion, poly, metals and the MIM plate only: implants and wells hide the devices at this scale.
shown = ("diff", "tap", "poly", "met1", "met2", "met3", "met4", "met5", "capm")
for layer in view.each_layer():
    layer.visible = layer.name.split(" ")[0] in [key + ".drawing" for key in shown]

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 520)
