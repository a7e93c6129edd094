# Layout picture

import os

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

# Hide the marker and pin layers, which would cover the devices
for layer in view.each_layer():
    if layer.source_layer in (51, 52, 63, 189) or layer.source_datatype != 0:
        layer.visible = False

# Show the whole cell, or the box x1,y1,x2,y2 in um where one is given
view.zoom_fit()
if globals().get("box"):
    view.zoom_box(db.DBox(*[float(value) for value in box.split(",")]))
view.save_image(output, int(globals().get("width", 1200)), int(globals().get("height", 800)))
print(f"plot.py: wrote {output}")
