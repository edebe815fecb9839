# run from the project root: $PYTHON_EXE xschem/plot_bitcol.py build/layout/bitcol.gds doc/bitcol.png
import os
import sys

import klayout.lay as lay

layout_file, image_file = sys.argv[1], sys.argv[2]
layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(layout_file, True)
view.load_layer_props(layer_file)
view.max_hier()

# 40 pixels to the micrometre keeps the column under 200 kB
box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.2, 0.2)
view.zoom_box(box)
view.save_image(image_file, int(box.width() * 40), int(box.height() * 40))
