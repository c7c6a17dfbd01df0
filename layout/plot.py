import sys

import klayout.lay as lay

gds, layers, png = sys.argv[1:4]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()

# drawing layers of the wells, devices and the four metals only; the rest
# of the kit's layer list turns the array grey at this scale
shown = {"NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"}
for node in view.each_layer():
    layer, _, purpose = node.name.partition(".")
    node.visible = layer in shown and purpose == "drawing"

view.zoom_fit()
view.save_image(png, 1000, 720)
