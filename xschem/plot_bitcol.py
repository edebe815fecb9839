# run from the project root: $PYTHON_EXE xschem/plot_bitcol.py build/layout doc
import os
import sys

import klayout.lay as lay

layout_folder, image_folder = sys.argv[1], sys.argv[2]
layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# pixels to the micrometre, chosen to keep each image within its size budget
scales = {"bitcell": 160, "bitcol": 40, "bitarray": 12}

for cell, scale in scales.items():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(os.path.join(layout_folder, cell + ".gds"), True)
    view.load_layer_props(layer_file)
    view.max_hier()

    box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.2, 0.2)
    view.zoom_box(box)
    view.save_image(os.path.join(image_folder, cell + ".png"), int(box.width() * scale), int(box.height() * scale))
