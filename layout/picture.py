import os
import sys

import klayout.lay as lay

GDS = "build/layout/ina_core.gds"
PNG = "doc/ina_core_layout.png"
HEIGHT = 1000           # pixels; the width follows the layout's aspect ratio

# Implants, markers, contact cuts, labels and pins hide the devices at this scale.
HIDDEN = {"93/44", "94/20", "95/20", "125/44", "86/20", "66/44", "67/44", "68/44", "69/44", "70/44"}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"picture: {GDS} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        if source in HIDDEN or layer.source_datatype in (5, 16):
            layer.visible = False
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(PNG, int(HEIGHT * box.width() / box.height()), HEIGHT)


if __name__ == "__main__":
    main()
