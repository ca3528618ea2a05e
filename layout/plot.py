"""Renders a GDS to a small PNG with the kit's layer colours.

Usage: $PYTHON_EXE layout/plot.py IN.gds OUT.png
"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
HIDDEN = {(235, 4), (66, 13), (95, 20), (93, 44), (94, 20), (86, 20), (125, 44)}


def main(source, target):
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    outline = view.active_cellview().layout().top_cell().dbbox()
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.zoom_fit()
    view.save_image(target, 1200, int(1200 * outline.height() / outline.width()) + 20)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
