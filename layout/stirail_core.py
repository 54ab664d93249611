# ==============================================================================
# stirail_core.py    Layout of the input and summing core
# ==============================================================================
# Run as: klayout -zz -r layout/stirail_core.py -rd out=build/gds/stirail_core.gds

import klayout.db as db

OUT = globals().get("out", "build/gds/stirail_core.gds")

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, NWELL, THICKOX = (29, 0), (30, 0), (49, 0), (50, 0), (31, 0), (44, 0)
METAL4_PIN = (50, 2)

VIA      = 0.19
WIRE     = 0.30
BAR      = 0.28
PITCH    = 0.70
UNIT_GAP = 1.20
ROW_GAP  = 0.60
TAP      = 1.00

layout = db.Layout()
layout.technology_name = "sg13g2"
core = layout.create_cell("stirail_core")


def box(layer, left, bottom, right, top):
    core.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, rotation=0, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    core.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
    return cell


# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------
# Each row is a list of units, each unit (device, nets). MOS nets are
# (source, gate, drain), resistor nets (left end, right end). A device split
# into units is merged back by LVS. Each input pair shares two rows with its
# switch pair, the second row the first reversed, so that every device of the
# four has its centroid at the middle of the pair of rows.

def mos(pattern, units):
    return [units[letter] for letter in pattern]


def dummy(rail):
    return [("dummy", (rail, rail, rail))]


MIRROR = {"A": ("xmirror_in",  ("mirror_res_in",  "mirror", "fold_bottom_in")),
          "B": ("xmirror_out", ("mirror_res_out", "mirror", "fold_bottom_out"))}
CASCODE_N = {"A": ("xcas_n_in",  ("fold_bottom_in",  "ncas", "mirror")),
             "B": ("xcas_n_out", ("fold_bottom_out", "ncas", "o1"))}
INPUT_N = {"A": ("xn_inp",        ("tail_n",   "inp", "fold_top_out")),
           "B": ("xn_inn",        ("tail_n",   "inn", "fold_top_in")),
           "C": ("xswitch_n_inp", ("switch_n", "inp", "tail_p")),
           "E": ("xswitch_n_inn", ("switch_n", "inn", "tail_p"))}
TAIL_N = {"T": ("xtail_n",        ("VSS", "nbias", "tail_n")),
          "S": ("xtail_switch_n", ("VSS", "nbias", "switch_n"))}
TAIL_P = {"T": ("xtail_p",        ("VDD", "pbias", "tail_p")),
          "S": ("xtail_switch_p", ("VDD", "pbias", "switch_p"))}
INPUT_P = {"A": ("xp_inp",        ("tail_p",   "inp", "fold_bottom_out")),
           "B": ("xp_inn",        ("tail_p",   "inn", "fold_bottom_in")),
           "C": ("xswitch_p_inp", ("switch_p", "inp", "tail_n")),
           "E": ("xswitch_p_inn", ("switch_p", "inn", "tail_n"))}
CASCODE_P = {"A": ("xcas_p_in",  ("fold_top_in",  "pcas", "mirror")),
             "B": ("xcas_p_out", ("fold_top_out", "pcas", "o1"))}
TOP = {"A": ("xtop_in",  ("top_res_in",  "ptop", "fold_top_in")),
       "B": ("xtop_out", ("top_res_out", "ptop", "fold_top_out"))}

# kind, unit size (w, l, ng for MOS, w, l for rppd), units
ROWS = [
    ("rppd", (4, 115), [("xres_mirror_in", ("mirror_res_in", "mirror_in_middle"))]),
    ("rppd", (4, 115), [("xres_mirror_out", ("mirror_res_out", "mirror_out_middle"))]),
    ("rppd", (4, 115), [("xres_mirror_out", ("VSS", "mirror_out_middle"))]),
    ("rppd", (4, 115), [("xres_mirror_in", ("VSS", "mirror_in_middle"))]),
    ("nmos", (20, 7, 1),   dummy("VSS") + mos("ABBAABBA", MIRROR) + dummy("VSS")),
    ("nmos", (20, 1, 4),   mos("ABBA", CASCODE_N)),
    ("nmos", (1.7, 12, 1), dummy("VSS") + mos("CEACEBEC", INPUT_N) + dummy("VSS")),
    ("nmos", (1.7, 12, 1), dummy("VSS") + mos("CEBECAEC", INPUT_N) + dummy("VSS")),
    ("nmos", (5, 2, 1),    dummy("VSS") + mos("TSTSTST", TAIL_N) + dummy("VSS")),
    ("pmos", (10, 2, 1),   dummy("VDD") + mos("TSTSTST", TAIL_P) + dummy("VDD")),
    ("pmos", (7, 12, 1),   dummy("VDD") + mos("CEACEBEC", INPUT_P) + dummy("VDD")),
    ("pmos", (7, 12, 1),   dummy("VDD") + mos("CEBECAEC", INPUT_P) + dummy("VDD")),
    ("pmos", (20, 0.5, 2), mos("ABBA", CASCODE_P)),
    ("pmos", (10, 5, 1),  dummy("VDD") + mos("ABBAABBAABBAABBAABBA", TOP) + dummy("VDD")),
    ("rppd", (6, 115), [("xres_top_in", ("top_res_in", "top_in_1"))]),
    ("rppd", (6, 115), [("xres_top_out", ("top_res_out", "top_out_1"))]),
    ("rppd", (6, 115), [("xres_top_out", ("top_out_2", "top_out_1"))]),
    ("rppd", (6, 115), [("xres_top_in", ("top_in_2", "top_in_1"))]),
    ("rppd", (6, 115), [("xres_top_in", ("top_in_2", "top_in_3"))]),
    ("rppd", (6, 115), [("xres_top_out", ("top_out_2", "top_out_3"))]),
    ("rppd", (6, 115), [("xres_top_out", ("VDD", "top_out_3"))]),
    ("rppd", (6, 115), [("xres_top_in", ("VDD", "top_in_3"))]),
]

LEFT_NETS = ["inp", "inn", "VSS", "VDD"]


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# A unit returns its height, its width and its terminals, each as (net, side,
# x range, y), where side names the channel that it reaches ("down" or "up").

def unit_width(kind, size):
    """Active width of a MOS unit, or body and pads of a resistor segment."""
    if kind == "rppd":
        return size[1] + 0.86
    _, length, fingers = size
    return fingers * (length + 0.38) + 0.30


def mos_unit(kind, x, y, width, length, fingers, nets, tap_y):
    source, gate, drain = nets
    finger = width / fingers
    pcell("nmosHV" if kind == "nmos" else "pmosHV", x, y, w=f"{width}u", l=f"{length}u", ng=fingers)
    pitch = length + 0.38
    strips = [x + 0.07 + index * pitch for index in range(fingers + 1)]
    active_right = x + unit_width(kind, (width, length, fingers))
    terminals = []

    # source bar below, drain bar above, each across the unit
    for parity, net, bar_bottom, side in ((0, source, y - 0.48, "down"), (1, drain, y + finger + 0.20, "up")):
        for strip in strips[parity::2]:
            if side == "down":
                box(METAL1, strip, bar_bottom, strip + 0.16, y)
            else:
                box(METAL1, strip, y + finger, strip + 0.16, bar_bottom + BAR)
        left, right = x + (0.01 if side == "down" else 0.05), active_right - 0.01
        box(METAL1, left, bar_bottom, right, bar_bottom + BAR)
        terminals.append((net, side, (left + 0.15, right - 0.15), bar_bottom + BAR / 2))

    # gate bar and contact above, left of the active
    poly_bottom = y + finger + 0.18
    box(GATPOLY, x - 0.47, poly_bottom, active_right - 0.34, poly_bottom + 0.30)
    contact_x = x - 0.32
    square(CONT, contact_x, poly_bottom + 0.15, 0.16)
    box(METAL1, contact_x - 0.15, poly_bottom + 0.01, contact_x + 0.17, poly_bottom + 0.31)
    terminals.append((gate, "up", (contact_x + 0.01, contact_x + 0.01), poly_bottom + 0.16))

    # dummy, gate and drain to source and down to the tap
    if source == gate == drain:
        box(METAL1, contact_x - 0.15, poly_bottom + 0.01, x + 0.10, poly_bottom + 0.31)
        box(METAL1, contact_x - 0.15, tap_y, contact_x + 0.17, poly_bottom + 0.31)
        box(METAL1, contact_x - 0.15, y - 0.48, x + 0.10, y - 0.20)
        terminals = []
    return finger + 0.48, active_right - x, terminals


def rppd_unit(x, y, width, length, nets):
    # R270 lays the body along x with its pads at both ends
    pcell("rppd", x + 0.43, y + width, 270, w=f"{width}u", l=f"{length}u", b=0)
    left, right = nets
    middle = y + width / 2
    far = x + unit_width("rppd", (width, length))

    # pad tails outward, so that a stub can dodge the rows nearby
    box(METAL1, x - 1.5, middle - 0.15, x + 0.30, middle + 0.15)
    box(METAL1, far - 0.30, middle - 0.15, far + 1.5, middle + 0.15)
    return width, far - x, [(left, "down", (x - 1.35, x + 0.15), middle),
                                  (right, "up", (far - 0.15, far + 1.35), middle)]


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def row_width(kind, size, units):
    return len(units) * unit_width(kind, size) + (len(units) - 1) * UNIT_GAP


widest = max(row_width(kind, size, units) for kind, size, units in ROWS)


def reaches(kind, nets):
    """Nets that a unit takes to the channel below and to the one above."""
    if kind == "rppd":
        return [nets[0]], [nets[1]]
    return [nets[0]], [nets[1], nets[2]]


# channel k lies below row k, and holds one track for each net that reaches it
channel_nets = [set() for _ in range(len(ROWS) + 1)]
for index, (kind, size, units) in enumerate(ROWS):
    for _, nets in units:
        below, above = reaches(kind, nets)
        channel_nets[index].update(below)
        channel_nets[index + 1].update(above)
    if kind != "rppd":
        channel_nets[index].add("VSS" if kind == "nmos" else "VDD")

tracks = {}
terminals = []
row_boxes = []
level = 0.0
for index, (kind, size, units) in enumerate(ROWS):
    for number, net in enumerate(sorted(channel_nets[index])):
        tracks[index, net] = level + 0.5 + number * PITCH
    level += 1.0 + max(len(channel_nets[index]) - 1, 0) * PITCH

    tapped = kind != "rppd"
    left = (widest - row_width(kind, size, units)) / 2
    bottom = level
    device_y = level + (TAP + ROW_GAP + 0.48 if tapped else 0.0)
    x = left
    height = 0.0
    for _, nets in units:
        if kind == "rppd":
            height, advance, found = rppd_unit(x, device_y, size[0], size[1], nets)
        else:
            height, advance, found = mos_unit(kind, x, device_y, *size, nets, level + TAP / 2)
        terminals += [(index if side == "down" else index + 1, net, span, y) for net, side, span, y in found]
        x += advance + UNIT_GAP

    if tapped:
        rail = "VSS" if kind == "nmos" else "VDD"
        length = row_width(kind, size, units)
        pcell("ptap1" if kind == "nmos" else "ntap1", left - 1.0, level, w=f"{length + 1.0:.2f}u", l=f"{TAP}u")
        terminals += [(index, rail, (left + 1, left + length - 1), level + TAP / 2)]
    level = device_y + height + 0.2
    row_boxes.append((kind, left, bottom, left + row_width(kind, size, units), level))

index = len(ROWS)
for number, net in enumerate(sorted(channel_nets[index])):
    tracks[index, net] = level + 0.5 + number * PITCH

# ------------------------------------------------------------------------------
# Stubs, tracks and trunks
# ------------------------------------------------------------------------------
# A stub is a Metal2 drop from a terminal to its net's Metal3 track in the
# channel. Stubs in one channel keep apart in x. A net that reaches more than
# one channel, and every port, gets a Metal4 trunk in a field beside the rows.

PORTS = ["VDD", "VSS", "inp", "inn", "o1", "nbias", "pbias", "ptop", "ncas", "pcas"]

placed = {channel: [] for channel in range(len(ROWS) + 1)}
stubs = {}
for channel, net, (low, high), y in sorted(terminals, key=lambda terminal: terminal[2][1] - terminal[2][0]):
    taken = placed[channel]
    steps = int(round((high - low) / 0.05))
    candidates = [low + 0.05 * step for step in range(steps + 1)] or [low]
    candidates.sort(key=lambda x: abs(x - (low + high) / 2))
    x = next((x for x in candidates if all(abs(x - other) >= 0.75 for other in taken)), None)
    if x is None:
        raise RuntimeError(f"no room for a stub of {net} in channel {channel} at {low:.2f} to {high:.2f} um")
    taken.append(x)
    track = tracks[channel, net]
    square(VIA1, x, y, VIA)
    box(METAL2, x - WIRE / 2, min(y, track) - WIRE / 2, x + WIRE / 2, max(y, track) + WIRE / 2)
    square(VIA2, x, track, VIA)
    stubs.setdefault((channel, net), []).append(x)

reached = {}
for channel, net in stubs:
    reached.setdefault(net, []).append(channel)
trunked = sorted(net for net, found in reached.items() if len(found) > 1 or net in PORTS)
left_field = [net for net in trunked if net in LEFT_NETS]
right_field = [net for net in trunked if net not in LEFT_NETS]
trunk_x = {net: -2.0 - 1.0 * number for number, net in enumerate(left_field)}
trunk_x.update({net: widest + 2.0 + 1.0 * number for number, net in enumerate(right_field)})

for (channel, net), xs in stubs.items():
    ends = xs + ([trunk_x[net]] if net in trunk_x else [])
    track = tracks[channel, net]
    box(METAL3, min(ends) - WIRE / 2, track - WIRE / 2, max(ends) + WIRE / 2, track + WIRE / 2)
    if net in trunk_x:
        square(VIA3, trunk_x[net], track, VIA)

for net, x in trunk_x.items():
    levels = [tracks[channel, net] for channel in reached[net]]
    bottom, top = min(levels) - 0.5, max(levels) + 0.5
    box(METAL4, x - WIRE / 2, bottom, x + WIRE / 2, top)
    if net in PORTS:
        box(METAL4_PIN, x - WIRE / 2, bottom, x + WIRE / 2, top)
        core.shapes(layout.layer(*METAL4_PIN)).insert(db.DText(net, db.DTrans(x, (bottom + top) / 2)))

# ------------------------------------------------------------------------------
# Wells and thick oxide
# ------------------------------------------------------------------------------

mos_rows = [row for row in row_boxes if row[0] != "rppd"]
p_rows = [row for row in row_boxes if row[0] == "pmos"]
box(NWELL, min(row[1] for row in p_rows) - 2.0, p_rows[0][2] - 1.0,
    max(row[3] for row in p_rows) + 1.0, p_rows[-1][4] + 1.0)
box(THICKOX, min(row[1] for row in mos_rows) - 1.5, mos_rows[0][2] - 0.6,
    max(row[3] for row in mos_rows) + 1.5, mos_rows[-1][4] + 0.6)

layout.write(OUT)
