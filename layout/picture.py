import os
import sys

import klayout.lay as lay

HEIGHT = 1000           # pixels; the width follows the layout's aspect ratio

# Implants, markers, contact cuts, labels and pins hide the devices at this scale.
HIDDEN = {"93/44", "94/20", "95/20", "125/44", "86/20", "66/44", "67/44", "68/44", "69/44", "70/44"}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: picture.py BLOCK")
    gds = f"build/layout/{sys.argv[1]}.gds"
    png = f"doc/{sys.argv[1]}_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"picture: {gds} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        if source in HIDDEN or layer.source_datatype in (5, 16):
            layer.visible = False
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, int(HEIGHT * box.width() / box.height()), HEIGHT)


if __name__ == "__main__":
    main()
