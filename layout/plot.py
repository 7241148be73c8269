"""Core layout picture, drawn from the GDS into doc/plots/core_layout.png

Run after make layout: $PYTHON_EXE layout/plot.py build/layout/core.gds doc/plots/core_layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 360
LAYER_FILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Layers that show the drawing: wells, active, poly, metals, MIM and the resistor marker
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(LAYER_FILE)

    # hide everything that is not in the list
    layout = view.cellview(index).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    print(f"plot: {box.width():.1f} um x {box.height():.1f} um into {WIDTH} x {height} px")
    view.save_image(png, WIDTH, height)
    if not os.path.getsize(png):
        sys.exit(f"plot: {png} is empty")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py CORE.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
