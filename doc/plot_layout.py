"""Renders a drawn cell to a small PNG with the PDK's layer colours.

Run with the Python that has the klayout module:
    $PYTHON_EXE doc/plot_layout.py build/layout/ml_segment.gds ml_segment doc/ml_segment_layout.png
"""

import os
import sys

import klayout.lay as lay

# layers worth seeing at this size; the implants and markers only hide the wiring
SHOWN = {"nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3"}


def render(gds, cell, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.active_cellview().cell = layout.cell(cell)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for node in view.each_layer():
        name = node.name.split()[0].lower() if node.name else ""
        node.visible = name.split(".")[0] in SHOWN and name.endswith(".drawing")
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS CELL PNG")
    render(*sys.argv[1:])
