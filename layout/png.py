#!/usr/bin/env python3
"""Picture of a drawn layout: $PYTHON_EXE layout/png.py GDS CELL PNG [WIDTH_PX].

Needs the klayout module ($PYTHON_EXE has it). Shows the wells, diffusion, poly and the three
metals that the core uses, with the kit's colours and the port labels.
"""

import os
import sys

import klayout.lay as lay

# GDS layers shown: deep n-well, n-well, diffusion and tap, poly, met1, met2, met3
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20),
         (68, 5), (69, 5), (70, 5)}


def main(gds, cell, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(props):
        view.load_layer_props(props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    top = view.cellview(0).layout().cell(cell)
    view.select_cell(top.cell_index(), 0)
    view.zoom_fit()
    box = top.dbbox()
    height = int(int(width) * box.height() / box.width()) + 1
    view.save_image(png, int(width), height)


if __name__ == "__main__":
    main(*sys.argv[1:])
