# ==============================================================================
# layout_picture.py    Picture of the drawn core for the datasheet
# ==============================================================================
# usage: python3 doc/layout_picture.py build/gds/stirail_core.gds doc/layout.png

import sys

import klayout.lay as lay

# the layers that show placement and wiring; implants and markers are left out
SHOWN = ["1/0", "5/0", "8/0", "10/0", "30/0", "50/0", "31/0", "128/0"]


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
    view.save_image(png, 900, 760)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 doc/layout_picture.py GDS PNG")
        sys.exit(1)
    picture(sys.argv[1], sys.argv[2])
