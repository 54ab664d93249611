# ==============================================================================
# lef.py    LEF abstract of a drawn macro from its GDS
# ==============================================================================

import argparse
import os
import sys

import klayout.db as db


# ------------------------------------------------------------------------------
# Kit metals: GDS layer number and LEF name from sg13g2_tech.lef
# ------------------------------------------------------------------------------

METALS = [
    (8,   "Metal1"),
    (10,  "Metal2"),
    (30,  "Metal3"),
    (50,  "Metal4"),
    (67,  "Metal5"),
    (126, "TopMetal1"),
    (134, "TopMetal2"),
]

DRAWING = 0
PIN     = 2

# ------------------------------------------------------------------------------
# Ports and obstruction sizes
# ------------------------------------------------------------------------------

PORTS = ["VDD", "VSS", "INP", "INN", "REF", "OUT", "EN"]

DIRECTION = {"INP": "INPUT", "INN": "INPUT", "REF": "INPUT", "EN": "INPUT",
             "OUT": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
USE       = {"VDD": "POWER", "VSS": "GROUND"}

# Gaps in the metal narrower than twice CLOSE are filled, which keeps the
# obstruction count low and keeps foreign wires out of the circuit's gaps.
# The cover stays GAP clear of each pin on its own layer and the one above,
# so a router can reach it, and the metal inside that clearance is kept
# exactly. Ports other than the macro's are INOUT SIGNAL.
CLOSE = 2.0
GAP   = 0.5
GRID  = 0.1


class LefError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def load(path, cell_name):
    if not os.path.isfile(path):
        raise LefError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LefError(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"no cell {cell_name} in {path}")
    if cell.bbox().empty():
        raise LefError(f"cell {cell_name} in {path} has no shapes")
    return layout, cell


def flat(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def own(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region(), []
    region = db.Region(cell.shapes(index)).merged()
    labels = [shape.text for shape in cell.shapes(index).each() if shape.is_text()]
    return region, labels


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

# returns {port: [(layer number, polygon)]}, from the top cell's own shapes
def pins(layout, cell, expected):
    found = {}
    for number, name in METALS:
        region, labels = own(layout, cell, number, PIN)
        shapes = list(region.each())
        owner = {}
        for text in labels:
            port = text.string
            if port not in expected:
                raise LefError(f"label {port} on {name} pin is no expected port "
                               f"({' '.join(expected)})")
            touched = [index for index, polygon in enumerate(shapes)
                       if polygon.inside(db.Point(text.x, text.y))]
            if not touched:
                x, y = text.x * layout.dbu, text.y * layout.dbu
                raise LefError(f"label {port} at ({x:g}, {y:g}) has no {name} pin shape under it")
            for index in touched:
                if owner.setdefault(index, port) != port:
                    raise LefError(f"one {name} pin shape carries labels {owner[index]} and {port}")
                entry = (number, shapes[index])
                if entry not in found.setdefault(port, []):
                    found[port].append(entry)

    missing = [port for port in expected if port not in found]
    if missing:
        raise LefError(f"no label for port {' '.join(missing)} in the top cell {cell.name}")
    return found


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# A sized or drawn corner can leave a slanted piece, so each convex piece
# becomes its box, grown out to a grid from the cell's corner if one is
# given. Boxes only grow, so the cover still holds every shape.
def manhattan(region, grid=1, corner=db.Point(0, 0)):
    def down(value, start):
        return start + (value - start) // grid * grid

    def up(value, start):
        return start - (start - value) // grid * grid

    boxes = db.Region()
    for piece in region.decompose_convex_to_region(db.Polygon.PO_any).each():
        box = piece.bbox()
        boxes.insert(db.Box(down(box.left, corner.x), down(box.bottom, corner.y),
                            up(box.right, corner.x), up(box.top, corner.y)))
    return boxes.merged()


def rectangles(region):
    pieces = manhattan(region).decompose_convex_to_region(db.Polygon.PO_any)
    return sorted((piece.bbox() for piece in pieces.each()),
                  key=lambda box: (box.bottom, box.left, box.top, box.right))


def obstructions(layout, cell, found):
    close = round(CLOSE / layout.dbu)
    gap   = round(GAP / layout.dbu)
    grid  = round(GRID / layout.dbu)
    frame = db.Region(cell.bbox())
    pin_regions = {number: db.Region() for number, _ in METALS}
    for entries in found.values():
        for number, polygon in entries:
            pin_regions[number].insert(polygon)

    result = {}
    below = db.Region()
    for number, name in METALS:
        metal = (flat(layout, cell, number, DRAWING) | flat(layout, cell, number, PIN)).merged()
        pinned = pin_regions[number].merged()
        keepout = (pinned.sized(gap) | below.sized(gap)).merged()
        below = pinned

        if metal.is_empty():
            continue
        cover = manhattan(metal.sized(close).sized(-close) | metal, grid, frame.bbox().p1) & frame
        near  = manhattan((metal & keepout) - pinned)
        obstruction = ((cover - keepout) | near).merged()
        if not obstruction.is_empty():
            result[name] = rectangles(obstruction)
    return result


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write_lef(layout, cell, gds_path, expected, found, obstruction):
    places = max(3, len(f"{layout.dbu:.10f}".rstrip("0").split(".")[1]))
    frame  = cell.bbox()
    shift  = db.Vector(-frame.left, -frame.bottom)

    def um(value):
        return f"{value * layout.dbu:.{places}f}"

    def rect(box):
        box = box.moved(shift)
        return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"

    # KLayout's LEF/DEF reader places the foreign cell at the placement point
    # less the FOREIGN point, so the point is the cell's lower-left corner in
    # its own coordinates. Other tools read an offset differently, so a macro
    # should be drawn from 0 0.
    names = dict(METALS)
    lines = [
        f"# Generated by layout/lef.py from {gds_path}, cell {cell.name}. Do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} {um(frame.left)} {um(frame.bottom)} ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {um(frame.width())} BY {um(frame.height())} ;",
        "  SYMMETRY X Y ;",
    ]

    for port in expected:
        lines += [f"  PIN {port}",
                  f"    DIRECTION {DIRECTION.get(port, 'INOUT')} ;",
                  f"    USE {USE.get(port, 'SIGNAL')} ;"]
        entries = sorted(found[port], key=lambda entry: (entry[0], entry[1].bbox().bottom,
                                                         entry[1].bbox().left))
        for number, polygon in entries:
            lines += ["    PORT", f"      LAYER {names[number]} ;"]
            lines += [f"        {rect(box)}" for box in rectangles(db.Region(polygon))]
            lines.append("    END")
        lines.append(f"  END {port}")

    lines.append("  OBS")
    for number, name in METALS:
        if name in obstruction:
            lines.append(f"    LAYER {name} ;")
            lines += [f"      {rect(box)}" for box in obstruction[name]]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--ports", nargs="+", default=PORTS,
                        help="ports that the top cell must label (default: %(default)s)")
    parser.add_argument("-o", "--output", help="LEF file to write (default: standard output)")
    arguments = parser.parse_args(argv)

    try:
        if len(set(arguments.ports)) != len(arguments.ports):
            raise LefError(f"a port is listed twice in {' '.join(arguments.ports)}")
        layout, cell = load(arguments.gds, arguments.cell)
        found = pins(layout, cell, arguments.ports)
        obstruction = obstructions(layout, cell, found)
        text = write_lef(layout, cell, arguments.gds, arguments.ports, found, obstruction)
    except LefError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    if arguments.output:
        with open(arguments.output, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)

    corner = cell.dbbox().p1
    if corner != db.DPoint(0, 0):
        print(f"note: {cell.name} starts at ({corner.x:g}, {corner.y:g}), not 0 0, "
              f"so its GDS is placed by the FOREIGN offset", file=sys.stderr)

    count = sum(len(boxes) for boxes in obstruction.values())
    print(f"{cell.name}: {len(arguments.ports)} pins, {count} obstruction rectangles", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
