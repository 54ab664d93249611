# ==============================================================================
# stirail.py    Stirail macro: five leaves, wires and supply rings
# ==============================================================================
# Run as: klayout -zz -r layout/stirail.py -rd gds=build/gds -rd out=build/gds/stirail.gds

import os

import klayout.db as db

GDS = globals().get("gds", "build/gds")
OUT = globals().get("out", "build/gds/stirail.gds")

METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIAS = {METAL1: (19, 0), METAL2: (29, 0), METAL3: (49, 0), METAL4: (66, 0), METAL5: (125, 0)}
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]

WIRE     = 0.30
PAD      = 0.50
VIA      = 0.19
TOP_VIA  = 0.42
TAP      = 1.00
RING     = 4.00
RING_GAP = 2.00

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The network lies along the bottom edge, with the core above it so that the
# core's inputs sit on the network's axis. xp and xn then run the same length
# in mirror image. The output stage, turned so that its o1 faces the core's
# o1, and the bias above it keep OUT, EN and the bias lines on the right, away
# from the shunt inputs. Each entry is the leaf's origin and whether it is
# mirrored in x.

PLACES = {
    "stirail_rnet": (20.00,  19.50, False),
    "stirail_core": (209.83, 87.00, False),
    "stirail_out":  (516.31, 90.00, True),
    "stirail_bias": (405.15, 254.00, False),
    "stirail_en":   (596.00, 319.00, True),
}

WIDTH  = 624.0
HEIGHT = 350.0

macro = db.Layout()
macro.dbu = 0.001
top = macro.create_cell("stirail")


def box(layer, left, bottom, right, top_edge):
    top.shapes(macro.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, x0, y0, x1, y1, width=WIRE):
    """A straight wire between two points, its ends covering both."""
    half = width / 2
    box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(low, high, x, y):
    """Vias from one metal up to another, with a pad on each metal between."""
    first, last = STACK.index(low), STACK.index(high)
    for layer in STACK[first:last]:
        square(VIAS[layer], x, y, TOP_VIA if layer == METAL5 else VIA)
    for layer in STACK[first + 1:last]:
        square(layer, x, y, 1.0 if layer == METAL5 and high == TOPMETAL1 else PAD)


def pin(net, layer, left, bottom, right, top_edge):
    pin_layer = (layer[0], 2)
    box(layer, left, bottom, right, top_edge)
    box(pin_layer, left, bottom, right, top_edge)
    label = db.DText(net, db.DTrans((left + right) / 2, (bottom + top_edge) / 2))
    top.shapes(macro.layer(*pin_layer)).insert(label)


# ------------------------------------------------------------------------------
# Leaves and their ports
# ------------------------------------------------------------------------------

ports = {}
for name, (x, y, mirrored) in PLACES.items():
    source = db.Layout()
    source.read(os.path.join(GDS, f"{name}.gds"))
    leaf = source.cell(name)
    if leaf is None:
        raise RuntimeError(f"{GDS}/{name}.gds holds no cell {name}")
    copy = macro.create_cell(name)
    copy.copy_tree(leaf)
    place = db.DCplxTrans(1, 180 if mirrored else 0, mirrored, x, y)
    top.insert(db.DCellInstArray(copy.cell_index(), place))

    # pin shapes of the leaf's own ports, in macro coordinates
    found = {}
    for index in source.layer_indexes():
        if source.get_info(index).datatype != 2:
            continue
        shapes = leaf.shapes(index)
        boxes = [shape.dbox for shape in shapes.each() if shape.is_box()]
        for shape in shapes.each():
            if shape.is_text():
                point = db.DPoint(shape.text.x * source.dbu, shape.text.y * source.dbu)
                under = [item for item in boxes if item.contains(point)]
                if under:
                    found[shape.text.string] = place * under[0]
    ports[name] = found


def trunk(leaf, net):
    """x, bottom and top of a leaf's port trunk."""
    if net not in ports[leaf]:
        raise RuntimeError(f"{leaf} has no port {net}")
    found = ports[leaf][net]
    return found.center().x, found.bottom, found.top


def middle(leaf, net):
    x, bottom, top_edge = trunk(leaf, net)
    return (bottom + top_edge) / 2


# ------------------------------------------------------------------------------
# Supply rings
# ------------------------------------------------------------------------------
# VSS outside, VDD inside, both on TopMetal1. Every leaf reaches them on
# Metal5 straps, which pass under the other ring.

def ring(inset):
    outer, inner = inset, inset + RING
    box(TOPMETAL1, outer, outer, WIDTH - outer, inner)
    box(TOPMETAL1, outer, HEIGHT - inner, WIDTH - outer, HEIGHT - outer)
    box(TOPMETAL1, outer, outer, inner, HEIGHT - outer)
    box(TOPMETAL1, WIDTH - inner, outer, WIDTH - outer, HEIGHT - outer)


ring(0.0)
ring(RING + RING_GAP)
VSS_RING = RING / 2
VDD_RING = RING + RING_GAP + RING / 2


def drop(x, y):
    """Metal4 up to a ring."""
    via(METAL4, TOPMETAL1, x, y)


def strap(x, y, ring_x):
    """Metal5 strap from a Metal4 trunk across to a side ring."""
    wire(METAL5, x, y, ring_x, y, TAP)
    for offset in (-0.205, 0.205):
        square(VIAS[METAL4], x, y + offset, VIA)
    square(VIAS[METAL5], ring_x, y, TOP_VIA)


# core: VDD up to the top ring, VSS west to the left ring
x, bottom, top_edge = trunk("stirail_core", "VDD")
wire(METAL4, x, top_edge, x, HEIGHT - VDD_RING)
drop(x, HEIGHT - VDD_RING)
x, bottom, top_edge = trunk("stirail_core", "VSS")
strap(x, (bottom + top_edge) / 2, VSS_RING)

# bias: VDD up to the top ring, VSS east to the right ring
x, bottom, top_edge = trunk("stirail_bias", "VDD")
wire(METAL4, x, top_edge, x, HEIGHT - VDD_RING)
drop(x, HEIGHT - VDD_RING)
strap(trunk("stirail_bias", "VSS")[0], middle("stirail_bias", "VSS"), WIDTH - VSS_RING)

# output stage and enable buffer: east to the right ring
strap(trunk("stirail_out", "VDD")[0], 150.0, WIDTH - VDD_RING)
strap(trunk("stirail_out", "VSS")[0], 120.0, WIDTH - VSS_RING)
strap(trunk("stirail_en", "VDD")[0], middle("stirail_en", "VDD"), WIDTH - VDD_RING)
strap(trunk("stirail_en", "VSS")[0], middle("stirail_en", "VSS"), WIDTH - VSS_RING)

# network: its bottom tie strip down to the VSS ring at three places
strip = ports["stirail_rnet"]["VSS"]
for x in (100.0, 205.33, 310.0):
    y = strip.center().y
    via(METAL1, METAL4, x, y)
    wire(METAL4, x, y, x, VSS_RING)
    drop(x, VSS_RING)

# ------------------------------------------------------------------------------
# Op-amp inputs
# ------------------------------------------------------------------------------
# xp and xn rise from the network's inner lanes, run towards each other on
# one Metal3 track below the core, and climb its input trunks on Metal4.

INPUT_TRACK = 84.0

for net, core_net in (("xp", "inp"), ("xn", "inn")):
    lane_x, lane_bottom, lane_top = trunk("stirail_rnet", net)
    core_x, core_bottom, core_top = trunk("stirail_core", core_net)
    wire(METAL2, lane_x, lane_top, lane_x, INPUT_TRACK)
    via(METAL2, METAL3, lane_x, INPUT_TRACK)
    wire(METAL3, lane_x, INPUT_TRACK, core_x, INPUT_TRACK)
    via(METAL3, METAL4, core_x, INPUT_TRACK)
    wire(METAL4, core_x, INPUT_TRACK, core_x, core_bottom)

# ------------------------------------------------------------------------------
# Bias lines and o1
# ------------------------------------------------------------------------------
# The bias's port trunks continue down the channel between the core and the
# output stage. Metal5 runs west from each to the core and east to the output
# stage, at a height where both trunks are drawn. o1 crosses the channel
# straight, with no bias line beside it on Metal5.

CORE_LINES = ["ptop", "pcas", "pbias", "ncas", "nbias"]
OUT_LINES = {"pbias": 214.76, "nbias": 160.0, "enable_b": 167.74}

for net in CORE_LINES + ["enable_b"]:
    x, bottom, top_edge = trunk("stirail_bias", net)
    heights = ([middle("stirail_core", net)] if net in CORE_LINES else []) + \
              ([OUT_LINES[net]] if net in OUT_LINES else [])
    wire(METAL4, x, bottom, x, min(heights))
    if net in CORE_LINES:
        y = middle("stirail_core", net)
        wire(METAL5, trunk("stirail_core", net)[0], y, x, y)
        via(METAL4, METAL5, trunk("stirail_core", net)[0], y)
        via(METAL4, METAL5, x, y)
    if net in OUT_LINES:
        y = OUT_LINES[net]
        wire(METAL5, x, y, trunk("stirail_out", net)[0], y)
        via(METAL4, METAL5, x, y)
        via(METAL4, METAL5, trunk("stirail_out", net)[0], y)

O1_TRACK = 200.0
core_x, out_x = trunk("stirail_core", "o1")[0], trunk("stirail_out", "o1")[0]
wire(METAL5, core_x, O1_TRACK, out_x, O1_TRACK)
via(METAL4, METAL5, core_x, O1_TRACK)
via(METAL4, METAL5, out_x, O1_TRACK)

# ------------------------------------------------------------------------------
# Enable lines
# ------------------------------------------------------------------------------
# The buffer sits above the bias. Its two lines and the bias's trunks meet
# on Metal5 tracks in the gap between them.

for net, y in (("enable", 318.0), ("enable_b", 319.5)):
    bias_x, bias_bottom, bias_top = trunk("stirail_bias", net)
    en_x, en_bottom, en_top = trunk("stirail_en", net)
    wire(METAL4, bias_x, bias_top, bias_x, y)
    wire(METAL4, en_x, en_bottom, en_x, y)
    wire(METAL5, bias_x, y, en_x, y)
    via(METAL4, METAL5, bias_x, y)
    via(METAL4, METAL5, en_x, y)

# ------------------------------------------------------------------------------
# OUT, REF and the pins
# ------------------------------------------------------------------------------
# Every pin lies on the bottom edge, in the order INP, REF, INN, OUT, VSS,
# VDD, EN. OUT and REF reach the output stage's far side on Metal3 tracks
# below the network, away from the bias lines in the channel, and OUT's pin
# stands well clear of INN's.

PIN_HEIGHT = 1.5
PIN_WIDTH  = 0.5
SIGNAL_PINS = {"INP": None, "INN": None, "REF": 30.0, "OUT": 450.0, "EN": 611.0}
TRACKS = {"REF": 12.5, "OUT": 14.5}


def signal_pin(net, x, y):
    """Metal4 from a point down to a pin on the bottom edge."""
    wire(METAL4, x, y, x, PIN_HEIGHT)
    pin(net, METAL4, x - PIN_WIDTH / 2, 0.0, x + PIN_WIDTH / 2, PIN_HEIGHT)


for net, out_net in (("REF", "ref"), ("OUT", "out")):
    lane_x, lane_bottom, lane_top = trunk("stirail_rnet", net)
    out_x, out_bottom, out_top = trunk("stirail_out", out_net)
    y = TRACKS[net]
    wire(METAL2, lane_x, lane_bottom, lane_x, y)
    via(METAL2, METAL3, lane_x, y)
    wire(METAL3, lane_x, y, out_x, y)
    via(METAL3, METAL4, out_x, y)
    wire(METAL4, out_x, y, out_x, out_bottom)
    via(METAL3, METAL4, SIGNAL_PINS[net], y)
    signal_pin(net, SIGNAL_PINS[net], y)

for net in ("INP", "INN"):
    lane_x, lane_bottom, lane_top = trunk("stirail_rnet", net)
    wire(METAL2, lane_x, lane_bottom, lane_x, 3.0)
    via(METAL2, METAL4, lane_x, 3.0)
    signal_pin(net, lane_x, 3.0)

en_x, en_bottom, en_top = trunk("stirail_en", "EN")
y = (en_bottom + en_top) / 2
via(METAL4, METAL5, en_x, y)
wire(METAL5, en_x, y, SIGNAL_PINS["EN"], y)
via(METAL4, METAL5, SIGNAL_PINS["EN"], y)
signal_pin("EN", SIGNAL_PINS["EN"], y)

pin("VSS", TOPMETAL1, 540.0, 0.0, 560.0, RING)
pin("VDD", TOPMETAL1, 570.0, RING + RING_GAP, 590.0, 2 * RING + RING_GAP)

macro.write(OUT)
