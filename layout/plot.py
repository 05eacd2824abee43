"""Layout plot: renders a drawn block's GDS to a small PNG with the kit's layer colours.

Usage: $PYTHON_EXE layout/plot.py build/gds/ab_zcd.gds docs/ab_zcd_layout.png [width_px]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown (GDS layer, datatype): wells, diffusion, poly, li, metal1-4, MIM; implants and
# markers are left out so that the devices and the wiring read clearly.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (75, 20)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
