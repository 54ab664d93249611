# ==============================================================================
# stirail_rnet.py    Layout of the gain-20 rsil network
# ==============================================================================
# Run as: klayout -zz -r layout/stirail_rnet.py -rd out=build/gds/stirail_rnet.gds

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import METAL1, METAL2, PAD, VIA, VIA1, WIRE, Leaf  # noqa: E402

OUT = globals().get("out", "build/gds/stirail_rnet.gds")

METAL1_PIN = (8, 2)
METAL2_PIN = (10, 2)

WIDTH  = 0.5
LENGTH = 370
LANE   = 0.7
CLEAR  = 1.0
TAP    = 1.0

# EXTBlock reaches 0.18 um past each body, and two apart must keep 0.31 um
# (EXTB.b), so the rows sit close enough for them to merge.
PITCH  = 0.8

# ------------------------------------------------------------------------------
# Order of the units in y
# ------------------------------------------------------------------------------
# One unit a row, every unit at the same x. The digit names the resistor
# (R1 to R4). The half is read from the middle outward and mirrored, so each
# resistor has its centroid at the middle. The R1/R3 groups sit at the
# places where R1, R3 and R2, R4 get nearly the same mean square distance
# from the middle, so the ratios also track a bowed gradient.

HALF  = "2442" "1331" "4224" "3113" "1331" "2442" "4224" "2442" "3113"
ORDER = "D" + HALF[::-1] + HALF + "D"


# ------------------------------------------------------------------------------
# Nets of each unit
# ------------------------------------------------------------------------------
# A chain of an even number of units starts and ends on one side's pads, and
# its joints alternate between the two sides. R1 and R2 run from the right
# and R3 and R4 from the left, so the wires of the two inputs are mirror
# images of each other.

def chain(nodes, side):
    ends = [(nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]) for k in range(len(nodes) - 1)]
    return ends if side == 0 else [(right, left) for left, right in ends]


def strings(name, start, end, side):
    return [unit for string in "abcd"
            for unit in chain([start] + [f"{name}_{string}{k}" for k in (1, 2, 3)] + [end], side)]


def series(name, start, end, side):
    return chain([start] + [f"{name}_{k}" for k in range(1, 20)] + [end], side)


UNITS = {"1": strings("r1", "INN", "xn", 1),
         "2": series("r2", "xn", "OUT", 1),
         "3": strings("r3", "INP", "xp", 0),
         "4": series("r4", "xp", "REF", 0)}

# each side's port lanes, from the pads outward
PORTS = (["xp", "INP", "REF"], ["xn", "INN", "OUT"])

taken = {digit: iter(units) for digit, units in UNITS.items()}
NETS = [("VSS", "VSS") if digit == "D" else next(taken[digit]) for digit in ORDER]
assert all(next(units, None) is None for units in taken.values())


# ------------------------------------------------------------------------------
# Lanes
# ------------------------------------------------------------------------------
# Every joint is a Metal2 lane beside its pads, from one row to the other,
# and joints that do not overlap in y share a lane. Outside the joints, a
# VSS lane shields the port lanes, which run the full height at the same
# distance on both sides.

def joints(side):
    rows = {}
    for row, nets in enumerate(NETS):
        if nets[side] not in PORTS[side] + ["VSS"]:
            rows.setdefault(nets[side], []).append(row)
    ends, placed = [], {}
    for net, (low, high) in sorted(rows.items(), key=lambda item: item[1][0]):
        lane = next((index for index, end in enumerate(ends) if end < low), len(ends))
        if lane == len(ends):
            ends.append(high)
        ends[lane] = high
        placed[net] = (lane, low, high)
    return placed, len(ends)


LAST_ROW = len(ORDER) - 1
FAR = LENGTH + 2 * PAD["rsil"]

found = [joints(side) for side in (0, 1)]
inner = max(count for _, count in found)
LANES = [placed for placed, _ in found]
for side in (0, 1):
    LANES[side].update({net: (inner + 1 + index, 0, LAST_ROW) for index, net in enumerate(PORTS[side])})


def lane_x(side, lane):
    offset = CLEAR + LANE * lane
    return -offset if side == 0 else FAR + offset


PAD_X = (0.15, FAR - 0.15)


# ------------------------------------------------------------------------------
# Units and their wires
# ------------------------------------------------------------------------------

leaf = Leaf("stirail_rnet")
outer = inner + len(PORTS[0])
TIE_X = (lane_x(0, outer) - CLEAR - TAP, lane_x(1, outer) + CLEAR)


def middle(row):
    return row * PITCH + WIDTH / 2


def tail(side, x, row):
    left, right = sorted((PAD_X[side], x))
    leaf.box(METAL1, left - WIRE / 2, middle(row) - WIRE / 2, right + WIRE / 2, middle(row) + WIRE / 2)


for row, nets in enumerate(NETS):
    leaf.pcell("rsil", PAD["rsil"], row * PITCH + WIDTH, 270, w=f"{WIDTH}u", l=f"{LENGTH}u", b=0)
    for side, net in enumerate(nets):

        # dummies run their pads straight into the tie columns
        if net == "VSS":
            tail(side, TIE_X[side] + TAP / 2, row)
            continue
        x = lane_x(side, LANES[side][net][0])
        tail(side, x, row)
        leaf.square(VIA1, x, middle(row), VIA)

for side in (0, 1):
    for net, (lane, low, high) in LANES[side].items():
        x = lane_x(side, lane)
        leaf.box(METAL2, x - WIRE / 2, middle(low) - WIRE / 2, x + WIRE / 2, middle(high) + WIRE / 2)


# ------------------------------------------------------------------------------
# Substrate ties
# ------------------------------------------------------------------------------
# A ring of ptap1 around the array, the side columns joined to the strips
# on Metal1. There is no N+ active here, so the ring only sets the bodies.

BOTTOM = -CLEAR - TAP
TOP = LAST_ROW * PITCH + WIDTH + CLEAR
WEST, EAST = TIE_X[0], TIE_X[1] + TAP

for y in (BOTTOM, TOP):
    leaf.pcell("ptap1", WEST, y, w=f"{EAST - WEST:.2f}u", l=f"{TAP}u")
for x in TIE_X:
    leaf.pcell("ptap1", x, BOTTOM + TAP + 0.5, w=f"{TAP}u", l=f"{TOP - BOTTOM - 2 * TAP - 1.0:.2f}u")
    leaf.box(METAL1, x + 0.03, BOTTOM + 0.03, x + TAP - 0.03, TOP + TAP - 0.03)

# shield lanes, down and up to the strips
for side in (0, 1):
    x = lane_x(side, inner)
    leaf.box(METAL2, x - WIRE / 2, BOTTOM + TAP / 2 - WIRE / 2, x + WIRE / 2, TOP + TAP / 2 + WIRE / 2)
    for y in (BOTTOM, TOP):
        leaf.square(VIA1, x, y + TAP / 2, VIA)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def label(layer, net, left, bottom, right, top):
    leaf.box(layer, left, bottom, right, top)
    text = db.DText(net, db.DTrans((left + right) / 2, (bottom + top) / 2))
    leaf.cell.shapes(leaf.layout.layer(*layer)).insert(text)


for side in (0, 1):
    for net in PORTS[side]:
        x = lane_x(side, LANES[side][net][0])
        label(METAL2_PIN, net, x - WIRE / 2, middle(0) - WIRE / 2, x + WIRE / 2, middle(LAST_ROW) + WIRE / 2)
label(METAL1_PIN, "VSS", WEST + 0.21, BOTTOM + 0.03, EAST - 0.21, BOTTOM + TAP - 0.03)

leaf.layout.write(OUT)
