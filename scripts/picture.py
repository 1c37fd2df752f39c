import os
import sys

import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: picture.py LAYOUT.gds LAYERS.lyp OUT.png")
layout_path, layers_path, out = sys.argv[1:]
for path in (layout_path, layers_path):
    if not os.path.isfile(path):
        sys.exit(f"picture.py: no file {path}")

view = lay.LayoutView()
view.load_layout(layout_path, True)
view.load_layer_props(layers_path)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
view.save_image(out + ".tmp.png", 1600, 1600)
os.replace(out + ".tmp.png", out)
