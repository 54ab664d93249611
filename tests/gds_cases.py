# ==============================================================================
# gds_cases.py    Small GDS layouts written by the layout tests
# ==============================================================================

import klayout.db as db


# cells maps each cell name to its boxes in um by layer, "labels" to
# (layer, text, x, y) and "place" to the cells placed in it with their offsets
def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    made = {name: layout.create_cell(name) for name in cells}
    for name, content in cells.items():
        for spec, items in content.items():
            if spec == "place":
                for child, x, y in items:
                    made[name].insert(db.DCellInstArray(made[child].cell_index(),
                                                        db.DTrans(db.DVector(x, y))))
            elif spec == "labels":
                for layer, text, x, y in items:
                    label = db.DText(text, db.DTrans(db.DVector(x, y)))
                    made[name].shapes(layout.layer(*layer)).insert(label)
            else:
                for box in items:
                    made[name].shapes(layout.layer(*spec)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)
