# ==============================================================================
# rows.py    Kit device rows and channel tracks of a leaf
# ==============================================================================
# A leaf script lists its rows, bottom to top, and calls draw(). Each row is
# (kind, unit size, units), each unit (device, nets) or (device, nets, size).
# MOS nets are (source, gate, drain), two-terminal nets (left end, right end),
# a MIM's (top plate, bottom plate). A device split into units is merged back
# by LVS. Rows are centred on the widest, or start at its left end, with a
# channel of Metal3 tracks below each; Metal2 stubs drop to the tracks, and a
# net in more than one channel, and every port, gets a Metal4 trunk beside
# the rows. Resistor units in one row join through their pad tails, so a row
# of them is a series chain, and a join on a net used nowhere else takes no
# stub.

from collections import Counter

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, NWELL, THICKOX = (29, 0), (30, 0), (49, 0), (50, 0), (31, 0), (44, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (125, 0), (126, 0)
METAL4_PIN = (50, 2)

VIA      = 0.19
TOP_VIA  = 0.42
WIRE     = 0.30
BAR      = 0.28
PITCH    = 0.70
UNIT_GAP = 1.20
ROW_GAP  = 0.60
TAP      = 1.00

# A single finger longer than LONG_GATE has its contact strips at its two
# ends, so its bars stop BAR_REACH from them. A bar along the whole gate adds
# about 0.13 fF/um, too much for a weak start-up node.
LONG_GATE = 20.0
BAR_REACH = 3.0

# pad offset of each resistor PCell, from its body's end to the pad's far edge
PAD = {"rppd": 0.43, "rsil": 0.33}

# MIM top-plate tab: TopMetal1 width, and its TopVia1 island above the plate
MIM_RING   = 0.60
MIM_TAB    = 1.80
MIM_ISLAND = 2.40


def mos(pattern, units):
    """Units of a row in the order of a pattern of letters."""
    return [units[letter] for letter in pattern]


def dummy(rail, count=1):
    return [("dummy", (rail, rail, rail))] * count


class Leaf:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, x, y, rotation=0, **parameters):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
        return cell

    def label(self, net, x, y):
        self.cell.shapes(self.layout.layer(*METAL4_PIN)).insert(db.DText(net, db.DTrans(x, y)))


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# A unit returns its height, its width and its terminals, each as (net, side,
# x range, y), where side names the channel that it reaches ("down" or "up").

def unit_width(kind, size):
    """Active width of a MOS unit, body and pads of a resistor, plate of a MIM."""
    if kind in PAD:
        return size[1] + 2 * PAD[kind]
    if kind == "cmim":
        return size[0] + 2 * MIM_RING
    _, length, fingers = size
    return fingers * (length + 0.38) + 0.30


def mos_unit(leaf, kind, x, y, width, length, fingers, nets, tap_y, tie_sources=False):
    source, gate, drain = nets
    finger = width / fingers
    leaf.pcell("nmosHV" if kind == "nmos" else "pmosHV", x, y, w=f"{width}u", l=f"{length}u", ng=fingers)
    pitch = length + 0.38
    strips = [x + 0.07 + index * pitch for index in range(fingers + 1)]
    active_right = x + unit_width(kind, (width, length, fingers))
    terminals = []

    # source bar below, drain bar above, each across the unit unless it is long
    for parity, net, bar_bottom, side in ((0, source, y - 0.48, "down"), (1, drain, y + finger + 0.20, "up")):
        for strip in strips[parity::2]:
            if side == "down":
                leaf.box(METAL1, strip, bar_bottom, strip + 0.16, y)
            else:
                leaf.box(METAL1, strip, y + finger, strip + 0.16, bar_bottom + BAR)
        left, right = x + (0.01 if side == "down" else 0.05), active_right - 0.01
        if fingers == 1 and length > LONG_GATE:
            left, right = (left, left + BAR_REACH) if side == "down" else (right - BAR_REACH, right)
        leaf.box(METAL1, left, bar_bottom, right, bar_bottom + BAR)
        tied = tie_sources and net == ("VSS" if kind == "nmos" else "VDD") and not source == gate == drain
        if side == "down" and tied:
            for strap in (left, right - WIRE):
                leaf.box(METAL1, strap, tap_y, strap + WIRE, bar_bottom + BAR)
            continue
        terminals.append((net, side, (left + 0.15, right - 0.15), bar_bottom + BAR / 2))

    # gate bar and contact above, left of the active
    poly_bottom = y + finger + 0.18
    leaf.box(GATPOLY, x - 0.47, poly_bottom, active_right - 0.34, poly_bottom + 0.30)
    contact_x = x - 0.32
    leaf.square(CONT, contact_x, poly_bottom + 0.15, 0.16)
    leaf.box(METAL1, contact_x - 0.15, poly_bottom + 0.01, contact_x + 0.17, poly_bottom + 0.31)
    terminals.append((gate, "up", (contact_x + 0.01, contact_x + 0.01), poly_bottom + 0.16))

    # dummy, gate and drain to source and down to the tap
    if source == gate == drain:
        leaf.box(METAL1, contact_x - 0.15, poly_bottom + 0.01, x + 0.10, poly_bottom + 0.31)
        leaf.box(METAL1, contact_x - 0.15, tap_y, contact_x + 0.17, poly_bottom + 0.31)
        leaf.box(METAL1, contact_x - 0.15, y - 0.48, x + 0.10, y - 0.20)
        terminals = []
    return finger + 0.48, active_right - x, terminals


def resistor_unit(leaf, kind, x, y, width, length, nets):
    # R270 lays the body along x with its pads at both ends
    pad = PAD[kind]
    leaf.pcell(kind, x + pad, y + width, 270, w=f"{width}u", l=f"{length}u", b=0)
    left, right = nets
    middle = y + width / 2
    far = x + unit_width(kind, (width, length))

    # pad tails outward, so that a stub can dodge the rows nearby
    leaf.box(METAL1, x - 1.5, middle - 0.15, x + 0.30, middle + 0.15)
    leaf.box(METAL1, far - 0.30, middle - 0.15, far + 1.5, middle + 0.15)
    return width, far - x, [(left, "down", (x - 1.35, x + 0.15), middle),
                            (right, "up", (far - 0.15, far + 1.35), middle)]


def mim_unit(leaf, x, y, width, length, nets):
    """A cap_cmim, its bottom plate taken down and its top plate up, on Metal4."""
    top, bottom = nets
    leaf.pcell("cmim", x + MIM_RING, y + MIM_RING, w=f"{width}u", l=f"{length}u")
    plate_top = y + MIM_RING + length

    # bottom plate: Metal5 ring below the plate, down to Metal4
    middle = x + MIM_RING + width / 2
    leaf.box(METAL5, middle - 0.5, y - 0.4, middle + 0.5, y + 0.4)
    leaf.square(VIA4, middle, y - 0.1, VIA)

    # top plate: a TopMetal1 tab up to a Metal5 island clear of the ring
    island = plate_top + 2 * MIM_RING
    leaf.box(TOPMETAL1, middle - MIM_TAB / 2, plate_top - 1.0, middle + MIM_TAB / 2, island + MIM_ISLAND)
    leaf.box(METAL5, middle - 0.8, island, middle + 0.8, island + MIM_ISLAND)
    leaf.square(TOPVIA1, middle, island + MIM_ISLAND / 2, TOP_VIA)
    leaf.square(VIA4, middle, island + MIM_ISLAND - 0.35, VIA)
    return island + MIM_ISLAND - y, width + 2 * MIM_RING, [(bottom, "down", (middle, middle), y - 0.1),
                                             (top, "up", (middle, middle), island + MIM_ISLAND - 0.35)]


# ------------------------------------------------------------------------------
# Placement and wiring
# ------------------------------------------------------------------------------

def unit_size(row_size, unit):
    return unit[2] if len(unit) > 2 else row_size


def row_width(kind, size, units):
    return sum(unit_width(kind, unit_size(size, unit)) for unit in units) + (len(units) - 1) * UNIT_GAP


def joined_ends(kind, units, uses):
    """Ends of resistor units that meet their neighbour's on a net used nowhere else."""
    ends = set()
    if kind not in PAD:
        return ends
    for index in range(1, len(units)):
        left, right = units[index - 1][1][1], units[index][1][0]
        # neighbouring pad tails overlap, so a row of resistors must be a series chain
        if left != right:
            raise RuntimeError(f"{units[index - 1][0]} ends on {left} where {units[index][0]} starts on {right}")
        if uses[left] == 2:
            ends.update({(index - 1, "up"), (index, "down")})
    return ends


def reaches(kind, nets):
    """Nets that a unit takes to the channel below and to the one above."""
    if kind == "cmim":
        return [nets[1]], [nets[0]]
    if kind in PAD:
        return [nets[0]], [nets[1]]
    return [nets[0]], [nets[1], nets[2]]


def groups(row_boxes, kinds):
    """Runs of consecutive rows whose kind is one of kinds."""
    found, run = [], []
    for row in row_boxes + [("end", 0, 0, 0, 0)]:
        if row[0] in kinds:
            run.append(row)
        elif run:
            found.append(run)
            run = []
    return found


def slots(nets, quiet):
    """Track or trunk slot of each net; a quiet net comes last, a slot apart."""
    placed, position = {}, 0
    for net in sorted(nets, key=lambda net: (net in quiet, net)):
        if net in quiet:
            position += 1
        placed[net] = position
        position += 1
    return placed, position


def draw(name, rows, ports, left_nets, out, centred=True, tie_sources=False, quiet=()):
    """Draw a leaf's rows and wires, label its ports, and write out.

    With tie_sources, a source on the row's rail is strapped to the row's
    tap on Metal1 and takes no stub. A quiet net keeps an empty slot
    between its tracks and trunk and the others'.
    """
    leaf = Leaf(name)
    widest = max(row_width(kind, size, units) for kind, size, units in rows)

    # channel k lies below row k, and holds one track for each net that reaches it
    uses = Counter(net for _, _, units in rows for unit in units for net in unit[1])
    channel_nets = [set() for _ in range(len(rows) + 1)]
    for index, (kind, size, units) in enumerate(rows):
        joined = joined_ends(kind, units, uses)
        for number, unit in enumerate(units):
            below, above = reaches(kind, unit[1])
            if (number, "down") not in joined:
                channel_nets[index].update(below)
            if (number, "up") not in joined:
                channel_nets[index + 1].update(above)
        if kind in ("nmos", "pmos"):
            channel_nets[index].add("VSS" if kind == "nmos" else "VDD")

    tracks = {}
    terminals = []
    row_boxes = []
    level = 0.0
    for index, (kind, size, units) in enumerate(rows):
        placed, count = slots(channel_nets[index], quiet)
        tracks.update({(index, net): level + 0.5 + number * PITCH for net, number in placed.items()})
        level += 1.0 + max(count - 1, 0) * PITCH

        tapped = kind in ("nmos", "pmos")
        left = (widest - row_width(kind, size, units)) / 2 if centred else 0.0
        bottom = level
        device_y = level + (TAP + ROW_GAP + 0.48 if tapped else 0.0)
        x = left
        height = 0.0
        joined = joined_ends(kind, units, uses)
        for number, unit in enumerate(units):
            nets, unit_sizes = unit[1], unit_size(size, unit)
            if kind in PAD:
                found_height, advance, found = resistor_unit(leaf, kind, x, device_y, *unit_sizes, nets)
            elif kind == "cmim":
                found_height, advance, found = mim_unit(leaf, x, device_y, *unit_sizes, nets)
            else:
                found_height, advance, found = mos_unit(leaf, kind, x, device_y, *unit_sizes, nets,
                                                        level + TAP / 2, tie_sources)
            height = max(height, found_height)
            via = "metal5" if kind == "cmim" else "metal1"
            terminals += [(index if side == "down" else index + 1, net, span, y, via)
                          for net, side, span, y in found if (number, side) not in joined]
            x += advance + UNIT_GAP

        if tapped:
            rail = "VSS" if kind == "nmos" else "VDD"
            length = row_width(kind, size, units)
            leaf.pcell("ptap1" if kind == "nmos" else "ntap1", left - 1.0, level, w=f"{length + 1.0:.2f}u",
                       l=f"{TAP}u")
            terminals += [(index, rail, (left + 1, left + length - 1), level + TAP / 2, "metal1")]
        level = device_y + height + 0.2
        row_boxes.append((kind, left, bottom, left + row_width(kind, size, units), level))

    index = len(rows)
    placed, _ = slots(channel_nets[index], quiet)
    tracks.update({(index, net): level + 0.5 + number * PITCH for net, number in placed.items()})

    # A stub drops from a terminal to its net's Metal3 track in the channel,
    # on Metal2 from Metal1, or on Metal4 from a MIM's Metal5. Stubs in one
    # channel keep apart in x.
    placed = {channel: [] for channel in range(len(rows) + 1)}
    stubs = {}
    for channel, net, (low, high), y, via in sorted(terminals, key=lambda terminal: terminal[2][1] - terminal[2][0]):
        taken = placed[channel]
        steps = int(round((high - low) / 0.05))
        candidates = [low + 0.05 * step for step in range(steps + 1)] or [low]
        candidates.sort(key=lambda x: abs(x - (low + high) / 2))
        x = next((x for x in candidates if all(abs(x - other) >= 0.75 for other in taken)), None)
        if x is None:
            raise RuntimeError(f"no room for a stub of {net} in channel {channel} at {low:.2f} to {high:.2f} um")
        taken.append(x)
        track = tracks[channel, net]
        if via == "metal5":
            leaf.box(METAL4, x - WIRE / 2, min(y, track) - WIRE / 2, x + WIRE / 2, max(y, track) + WIRE / 2)
            leaf.square(VIA3, x, track, VIA)
        else:
            leaf.square(VIA1, x, y, VIA)
            leaf.box(METAL2, x - WIRE / 2, min(y, track) - WIRE / 2, x + WIRE / 2, max(y, track) + WIRE / 2)
            leaf.square(VIA2, x, track, VIA)
        stubs.setdefault((channel, net), []).append(x)

    reached = {}
    for channel, net in stubs:
        reached.setdefault(net, []).append(channel)
    trunked = sorted(net for net, found in reached.items() if len(found) > 1 or net in ports)
    missing = sorted(set(ports) - set(reached))
    if missing:
        raise RuntimeError(f"ports with no terminal: {', '.join(missing)}")
    left_field = [net for net in trunked if net in left_nets]
    right_field = [net for net in trunked if net not in left_nets]
    trunk_x = {net: -2.0 - 1.0 * number for net, number in slots(left_field, quiet)[0].items()}
    trunk_x.update({net: widest + 2.0 + 1.0 * number for net, number in slots(right_field, quiet)[0].items()})

    for (channel, net), xs in stubs.items():
        ends = xs + ([trunk_x[net]] if net in trunk_x else [])
        track = tracks[channel, net]
        leaf.box(METAL3, min(ends) - WIRE / 2, track - WIRE / 2, max(ends) + WIRE / 2, track + WIRE / 2)
        if net in trunk_x:
            leaf.square(VIA3, trunk_x[net], track, VIA)

    for net, x in trunk_x.items():
        levels = [tracks[channel, net] for channel in reached[net]]
        bottom, top = min(levels) - 0.5, max(levels) + 0.5
        leaf.box(METAL4, x - WIRE / 2, bottom, x + WIRE / 2, top)
        if net in ports:
            leaf.box(METAL4_PIN, x - WIRE / 2, bottom, x + WIRE / 2, top)
            leaf.label(net, x, (bottom + top) / 2)

    # n-well over each run of PMOS rows, thick oxide over each run of MOS rows
    for run in groups(row_boxes, ("pmos",)):
        leaf.box(NWELL, min(row[1] for row in run) - 2.0, run[0][2] - 1.0,
                 max(row[3] for row in run) + 1.0, run[-1][4] + 1.0)
    for run in groups(row_boxes, ("nmos", "pmos")):
        leaf.box(THICKOX, min(row[1] for row in run) - 1.5, run[0][2] - 0.6,
                 max(row[3] for row in run) + 1.5, run[-1][4] + 0.6)

    leaf.layout.write(out)
    return leaf
