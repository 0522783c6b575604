"""Generates doc/layout_core.png, the picture of the drawn core, from build/layout/core.gds.

    $PYTHON_EXE layout/plot_core.py      (after `make layout`; $PYTHON_EXE has the klayout module)

The kit's layer colours (sky130A.lyp); the wells, implants and identification layers are hidden so
that the devices, the metals and the MIM capacitors read at a glance.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/core.gds"
PNG = "doc/layout_core.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# layer/datatype pairs drawn: diff, tap, poly, licon, li, mcon, met1, via, met2, via2, met3, via3,
# met4, capm, the poly resistor marker
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (86, 20)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run `make layout` first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    width = 900
    view.save_image_with_options(PNG, width, round(width * box.height() / box.width()), 0, 0, 0, box, False)
    print(f"{PNG}: {os.path.getsize(PNG)} bytes")


if __name__ == "__main__":
    main()
