# ----------------------------------------------------------------------------
# plot_layout.py : PNG view of a layout GDS
# ----------------------------------------------------------------------------
"""Usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH_PX]"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                                "libs.tech", "klayout", "tech", "sky130A.lyp")

# drawn layers worth seeing at this scale, as GDS layer/datatype
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
