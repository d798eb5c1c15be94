# isense_core layout picture
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
print(f"picture: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
view.max_hier()

# Hide implants and markers, which cover the devices
hidden = {(64, 20), (65, 44), (93, 44), (94, 20), (95, 20), (75, 20), (78, 44), (125, 44), (81, 4)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(png, 1000, 640)
print(f"picture: wrote {png}")
