"""Writes a PNG of a GDS with the kit's KLayout layer colours, turned on its side so that a
tall column fills a wide image.

usage: layout_plot.py LAYOUT.gds LAYERS.lyp OUT.png [WIDTH_PX]
"""
import sys

import klayout.db as db
import klayout.lay as lay


def main(args):
    if len(args) not in (3, 4):
        sys.exit(__doc__)
    source, layers, out = args[:3]
    width = int(args[3]) if len(args) == 4 else 1200

    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    turned = layout.create_cell("plot")
    turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90)))

    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("plot")
    view.load_layer_props(layers)
    view.max_hier()
    box = turned.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(out, width, height)


if __name__ == "__main__":
    main(sys.argv[1:])
