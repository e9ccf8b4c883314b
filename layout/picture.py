"""Renders build/layout/ina_core.gds to doc/ina_core_layout.png (run with KLayout's Python)."""
import os
import sys

import klayout.lay as lay

GDS = "build/layout/ina_core.gds"
PNG = "doc/ina_core_layout.png"
HEIGHT = 1000           # pixels; the width follows the layout's aspect ratio

# Implant, marker and cut layers hide the devices at this scale.
HIDDEN = {"64/20": False, "93/44": True, "94/20": True, "95/20": True, "125/44": True, "86/20": True,
          "66/44": True, "67/44": True, "68/44": True, "69/44": True, "70/44": True, "66/13": False}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"picture: {GDS} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        if HIDDEN.get(source):
            layer.visible = False
        elif source.endswith("/5") or source.endswith("/16"):
            layer.visible = False
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    width = int(HEIGHT * box.width() / box.height())
    view.save_image(PNG, width, HEIGHT)


if __name__ == "__main__":
    main()
