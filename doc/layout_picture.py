# ==============================================================================
# layout_picture.py    Picture of the drawn layout for the datasheet
# ==============================================================================
# usage: python3 doc/layout_picture.py doc/layout.png build/gds/LEAF.gds ...

import os
import sys

import klayout.db as db
import klayout.lay as lay

# the layers that show placement and wiring; implants and markers are left out
SHOWN = ["1/0", "5/0", "8/0", "10/0", "30/0", "50/0", "67/0", "31/0", "128/0", "36/0", "126/0"]

GAP   = 20.0
WIDTH = 1000


def side_by_side(paths, combined):
    """One layout with each GDS's top cell placed left to right, bottoms aligned."""
    layout = db.Layout()
    top = layout.create_cell("leaves")
    x = 0.0
    for path in paths:
        if not os.path.isfile(path):
            raise SystemExit(f"Error: no GDS file at {path}")
        source = db.Layout()
        source.read(path)
        tops = source.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"Error: {path} has {len(tops)} top cells")
        cell = layout.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    layout.write(combined)


def picture(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        layer.next()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(png, WIDTH, max(200, round(WIDTH * box.height() / box.width())))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: python3 doc/layout_picture.py PNG GDS ...")
        sys.exit(1)
    combined = os.path.join("build", "gds", "picture.gds")
    os.makedirs(os.path.dirname(combined), exist_ok=True)
    side_by_side(sys.argv[2:], combined)
    picture(combined, sys.argv[1])
