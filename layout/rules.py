# ==============================================================================
# rules.py    Latch-up and wide-metal spacing rules on a GDS
# ==============================================================================

import os
import sys

import klayout.db as db


# ------------------------------------------------------------------------------
# Kit layers (layer, datatype) from sg13g2.lyp
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
PSD       = (14, 0)
NSD_BLOCK = (7, 21)
NWELL     = (31, 0)
IND       = (27, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# TopMetal1 has no wide-space rule in the kit, so it only counts as metal here.
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]


# ------------------------------------------------------------------------------
# Rule values in um from sg13g2_tech_default.json
# ------------------------------------------------------------------------------

# LU.b, greatest distance from N+ Activ in the p-well to a substrate tie
LU_B = 20.0

# rule, layer, least space, beside a line wider than, over a run above
WIDE_SPACE = [
    ("M1.e",   METAL1,    0.22,  0.30,  1.0),
    ("M1.f",   METAL1,    0.60, 10.00, 10.0),
    ("M2.e",   METAL2,    0.24,  0.39,  1.0),
    ("M2.f",   METAL2,    0.60, 10.00, 10.0),
    ("M3.e",   METAL3,    0.24,  0.39,  1.0),
    ("M3.f",   METAL3,    0.60, 10.00, 10.0),
    ("M4.e",   METAL4,    0.24,  0.39,  1.0),
    ("M4.f",   METAL4,    0.60, 10.00, 10.0),
    ("M5.e",   METAL5,    0.24,  0.39,  1.0),
    ("M5.f",   METAL5,    0.60, 10.00, 10.0),
    ("TM2.bR", TOPMETAL2, 5.00,  5.00, 50.0),
]

CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {path}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, name one")
    return layout, tops[0]


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

# Every point of the N+ area must lie within LU_B of a tie, so the ties grow
# by a circle (an inscribed polygon, at most 2 nm short of LU_B). The kit's
# deck grows the ties with square corners and passes an N+ area that touches
# the grown ties anywhere, which lets far corners and long strips through.
def latchup(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd   = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)

    # N+ is Activ outside pSD and nSD.block, as in the kit
    nplus = activ - psd - shapes(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell

    # a resistor leaf has ties and no N+, so nothing is left to reach
    if nplus.is_empty():
        if ties.is_empty():
            raise RuleError("no N+ Activ outside NWell and no substrate tie")
        return nplus

    radius = round(LU_B / layout.dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius),
                                CIRCLE_POINTS)
    reach  = ties.minkowski_sum(circle).merged()
    return nplus - reach


# The wide lines are a subset of the metal, so their own edges would shield
# every wide line from its neighbour. Shielding is therefore turned off,
# otherwise a space between two wide lines is never reported.
def wide_space(metal, lines, space, width, run, dbu):
    half  = round(width / 2 / dbu)
    wide  = lines.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu),
                                   min_projection=round(run / dbu) + 1,
                                   shielded=False)
    return pairs.polygons().merged()


def measure(layout, cell):
    results = [("LU.b", latchup(layout, cell))]

    if all(shapes(layout, cell, spec).is_empty() for spec in METALS):
        raise RuleError("no metal on Metal1 to TopMetal2")
    ind = shapes(layout, cell, IND)
    for name, spec, space, width, run in WIDE_SPACE:
        metal = shapes(layout, cell, spec)

        # TM2.bR is not checked inside IND, as in the kit
        lines = metal - ind if spec == TOPMETAL2 else metal
        markers = wide_space(metal, lines, space, width, run, layout.dbu)
        results.append((name, markers))
    return results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(results, dbu):
    failed = 0
    for name, markers in results:
        line = f"{name:<7s} = {markers.count()}"
        if not markers.is_empty():
            where = next(markers.each()).bbox().center()
            line += f"    one at {where.x * dbu:.3f}, {where.y * dbu:.3f} um"
            failed += 1
        print(line)
    if failed:
        print(f"RULES FAIL ({failed} of {len(results)} rules violated)")
    else:
        print(f"RULES PASS ({len(results)} rules)")
    return 1 if failed else 0


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [CELL]")
        print("RULES ERROR: wrong arguments")
        return 2
    try:
        layout, cell = load(*argv[1:])
        results = measure(layout, cell)
    except RuleError as error:
        print(f"RULES ERROR: {error}")
        return 2
    return report(results, layout.dbu)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
