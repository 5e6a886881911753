from collections import Counter

import gdstk

from layout import devices as dev

NAME = "mirror_source"

PORTS = ["PRG", "S", "VCP", "OUT_ENB", "TEST_ENB", "TRIM0", "TRIM0B", "TRIM1", "TRIM1B",
         "TRIM2", "TRIM2B", "TRIM3", "TRIM3B", "TRIM4", "TRIM4B", "HALF", "HALFB", "VSTIM", "VSS"]

# the unit devices: rail (bottom source), inner node, drain of the top finger, gate, switch gate
UNITS = {
    "PR1": ("ps1", "p1i", "PRG", "PRG", "VSS"),
    "PR10": ("ps10", "pbi", "pd", "PRG", "off"),
    "T0": ("pt0", "t0i", "pd", "g0", "off"),
    "T1": ("pt1", "t1i", "pd", "g1", "off"),
    "T2": ("pt2", "t2i", "pd", "g2", "off"),
    "T3": ("pt3", "t3i", "pd", "g3", "off"),
    "T4": ("pt4", "t4i", "pd", "g4", "off"),
    "TH": ("pth", "thi", "pd", "gh", "off"),
}
COUNTS = {"PR1": 25, "PR10": 218, "T0": 2, "T1": 4, "T2": 8, "T3": 16, "T4": 32, "TH": 1}
DUMMY = "D"

PAIRS = 6          # row pairs
SLOTS = 26         # slots of two units in each row
TAP_LINE = 0.6     # height of the n-well tap lines between the row pairs
# finger width and length (um)
BOTTOM = (1.0, 2.0)
TOP = (4.0, 1.0)
SWITCH = (0.4, 0.45)

# drawing (um)
ISLAND_GAP = 0.4      # Activ to Activ between two islands
TAP_GAP = 0.6         # Activ of a device to Activ of a tap
TAP_LENGTH = 0.6
CHANNEL_MARGIN = 0.35 # metal of a row to the nearest edge of a bus or via pad
BUS_SPACE = 0.25      # between the outer edges of two buses or via pads (M2.e asks 0.24)
BUS_WIDTH = 0.4     # the height of a via pad, so that no notch opens between two pads
WIDE_BUS = 0.6
WIDE_NETS = {"VSTIM", "VSS", "ps10", "pd", "S"}
ROW_SPACE = 0.8       # between the channels of two rows
OVER_ROW = 0.1        # Activ's edge on the gate side to the lowest bus that runs over a row
TRUNK_PITCH = 0.8
TRUNK_WIDTH = 0.4
TRUNK_INSET = 1.0     # the first trunk right of the leftmost bus end
WELL_MARGIN = 1.2
INNER_STRAP = 0.4
ARRAY_CENTRE = 60.0   # x of the array's centre, about that of the rows under it
PAD = dev.VIA_PAD / 2
GATE_METAL_TOP = dev.GATE_CONT_LOW + dev.CONT_SIZE / 2 + dev.GATE_METAL / 2  # over the Activ
POLY_TOP = dev.GATE_CONT_LOW + dev.CONT_SIZE + 0.07                        # over the Activ


def bus_width(net):
    return WIDE_BUS if net in WIDE_NETS else BUS_WIDTH


def extent(net):
    """Half height of a bus with its via pads."""
    return max(bus_width(net) / 2, PAD)


# ---------------------------------------------------------------------------------------------
# the common-centroid plan of the array

def spread(counts, total):
    """A sequence of `total` labels in which each label's places are spread evenly."""
    used = Counter()
    out = []
    for i in range(1, total + 1):
        label = max(counts, key=lambda k: (counts[k] * i / total - used[k], counts[k]))
        used[label] += 1
        out.append(label)
    return out


def couples():
    """The slot couples for COUNTS: {((a, b), (b, a)) of two point-symmetric slots: how many}.

    Four units of a device fill a couple of their own. A device left with a pair shares a
    couple with another such device, one unit of each in each slot (a last such pair is split
    into two single units). Single units share a slot whose partner holds dummies, the only
    places where a centroid moves off the centre.
    """
    out = Counter()
    pairs, singles = [], []
    for unit, count in COUNTS.items():
        out[(unit, unit), (unit, unit)] += count // 4
        pairs += [unit] * (count % 4 // 2)
        singles += [unit] * (count % 2)
    while len(pairs) > 1:
        a, b = pairs.pop(0), pairs.pop(0)
        out[(a, b), (b, a)] += 1
    singles += pairs * 2
    while singles:
        a = singles.pop(0)
        b = singles.pop(0) if singles else DUMMY
        out[(a, b), (DUMMY, DUMMY)] += 1
    return Counter({couple: count for couple, count in out.items() if count})


def plan():
    """Slot contents [pair][slot] = (unit a, unit b), point-symmetric about the array's centre.

    Slots (k, p) and (PAIRS-1-k, SLOTS-1-p) hold a couple. The couples with dummies go nearest
    the centre, the others are spread evenly over the lower half, and the rest are dummies.
    """
    half = [(k, p) for k in range(PAIRS // 2)
            for p in (range(SLOTS) if k % 2 == 0 else reversed(range(SLOTS)))]
    middle = ((PAIRS - 1) / 2, (SLOTS - 1) / 2)
    nearest = sorted(half, key=lambda kp: (abs(kp[0] - middle[0]) * 2 + abs(kp[1] - middle[1]),
                                           kp))
    wanted = couples()
    odd = [c for c in wanted for _ in range(wanted[c]) if c[1] == (DUMMY, DUMMY)]
    even = Counter({c: n for c, n in wanted.items() if c[1] != (DUMMY, DUMMY)})
    free = len(half) - len(odd) - sum(even.values())
    if free < 0:
        raise ValueError(f"{-free} slot couples more than the array holds")
    even[(DUMMY, DUMMY), (DUMMY, DUMMY)] += free
    grid = [[None] * SLOTS for _ in range(PAIRS)]
    for (k, p), couple in zip(nearest, odd):
        grid[k][p], grid[PAIRS - 1 - k][SLOTS - 1 - p] = couple
    places = [place for place in half if grid[place[0]][place[1]] is None]
    for (k, p), couple in zip(places, spread(even, len(places))):
        grid[k][p], grid[PAIRS - 1 - k][SLOTS - 1 - p] = couple
    drawn = Counter(unit for row in grid for slot in row for unit in slot)
    for unit, count in COUNTS.items():
        if drawn[unit] != count:
            raise AssertionError(f"{unit}: {drawn[unit]} units planned, {count} in the schematic")
    return grid


def finger(unit, role, side):
    """(gate, left, right) of one unit's finger in a row of role bottom, top or switch. Side a
    has the rail (or the drain) on the left, side b on the right."""
    if unit == DUMMY:
        return ("VSTIM", "VSTIM", "VSTIM")
    rail, inner, drain, gate, switch = UNITS[unit]
    if role == "bottom":
        pair = (rail, inner)
    elif role == "top":
        pair = (drain, inner)
    else:
        pair = (rail, "VSTIM")
    return (gate if role != "switch" else switch,) + (pair if side == "a" else pair[::-1])


def bottom_sequence(slots):
    """The bottom row from left to right: ("dummy",) and ("units", [(unit, side)]) where the
    units of one entry share a diffusion."""
    out = [("dummy",)]
    for a, b in slots:
        if a == b and a != DUMMY:
            out.append(("units", [(a, "a"), (b, "b")]))
        else:
            out += [("units", [(a, "a")]), ("units", [(b, "b")])]
    return out + [("dummy",)]


# ---------------------------------------------------------------------------------------------
# drawing

class Block:
    """The cell being drawn, with its buses for the trunks."""

    def __init__(self, cell):
        self.cell = cell
        self.buses = []       # [net, y, width, x_min, x_max]
        self.rows = []        # (kind, activ box, outline box)
        self.fingers = []     # (kind, x, y, gate, left, right) at each gate's centre
        self.taps = []        # (kind, x, y) at each tap's centre, ("line", x0, x1, y) for lines
        self.inner = []       # (x, lower y, upper y, units) of each bottom inner-node strap

    def island(self, kind, x, y, width, length, gates, diffusions, flip):
        """One island of fingers, its Activ at y..y+width; flip puts the gate contacts under
        it. Returns (gates [(x, net)], diffusions [(x, net)], y of the gate metal, outline)."""
        if not flip:
            row = dev.finger_row(self.cell, kind, x, y, width, length, gates, diffusions)
            out = row.gates, row.diffusions, row.gate_y, row.outline
        else:
            scratch = gdstk.Cell("scratch")
            row = dev.finger_row(scratch, kind, x, 0.0, width, length, gates, diffusions)
            for polygon in scratch.polygons:
                polygon.mirror((0, 0), (1, 0))
                polygon.translate(0, y + width)
                self.cell.add(polygon)
            x0, y0, x1, y1 = row.outline
            out = (row.gates, row.diffusions, dev.snap(y + width - row.gate_y),
                   (x0, dev.snap(y + width - y1), x1, dev.snap(y + width - y0)))
        for i, (gx, gate) in enumerate(out[0]):
            self.fingers.append((kind, gx, y + width / 2, gate, diffusions[i], diffusions[i + 1]))
        return out

    def row(self, kind, width, length, items, y, flip=False):
        """Draw a row of items ("fets", x, gates, diffusions) and ("tap", x), Activ at
        y..y+width. Returns (strip stubs, gate stubs), each [(x, net, y where it starts)]."""
        strips, gate_stubs, boxes, islands = [], [], [], []
        tap_net = "VSTIM" if kind.endswith("p") else "VSS"
        edge = y + width if flip else y  # the strip side
        for item in items:
            if item[0] == "tap":
                x = item[1]
                height = max(width, 0.3)
                metal = dev.tap_strip(self.cell, "n" if kind.endswith("p") else "p", x,
                                      y + width - height if flip else y, TAP_LENGTH, height=height)
                self.taps.append((kind, x + TAP_LENGTH / 2, y + width / 2))
                strips.append(((metal[0] + metal[2]) / 2, tap_net, metal[3] if flip else metal[1]))
                boxes.append((x, y, x + TAP_LENGTH, y + width))
                continue
            _, x, gates, diffusions = item
            gate_list, diff_list, gate_y, outline = self.island(kind, x, y, width, length,
                                                                gates, diffusions, flip)
            boxes.append(outline)
            islands.append((x, x + dev.row_length(len(gates), length)))
            strips += [(cx, net, edge) for cx, net in diff_list]
            gate_stubs += [(gx, net, gate_y) for gx, net in gate_list]
        x0 = min(b[0] for b in boxes)
        x1 = max(b[2] for b in boxes)
        over = POLY_TOP + 0.1  # poly over the Activ on the gate side, with pSD's margin
        if kind.endswith("p"):
            # pSD over the gaps between neighbouring islands (pSD.b)
            under = 0.4 if kind.startswith("hv") else 0.3
            low, high = (y - over, y + width + under) if flip else (y - under, y + width + over)
            islands.sort()
            for (_, end), (start, _) in zip(islands, islands[1:]):
                if start - end < 1.0:
                    dev.rect(self.cell, dev.PSD, end, low, start, high)
        if kind.startswith("hv"):
            # one oxide box over the whole row, so that no edge crosses a tap
            grow = 0.62 if kind.endswith("p") else 0.34
            low, high = (y - POLY_TOP - 0.34, y + width + grow) if flip else \
                (y - grow, y + width + POLY_TOP + 0.34)
            dev.rect(self.cell, dev.THICKGATEOX, x0 - grow, low, x1 + grow, high)
        self.rows.append((kind, (x0, y, x1, y + width),
                          (min(b[0] for b in boxes), min(b[1] for b in boxes),
                           max(b[2] for b in boxes), max(b[3] for b in boxes))))
        return strips, gate_stubs

    def stubs(self, stubs, tracks):
        """Metal 1 from each stub's start to its net's track, with a via to the bus there."""
        for x, net, start in stubs:
            y = tracks[net]
            inward = 0.1 if start > y else -0.1
            dev.rect(self.cell, dev.METAL[1], x - dev.STRAP_WIDTH / 2, y, x + dev.STRAP_WIDTH / 2,
                     start + inward)
            dev.via_stack(self.cell, x, y, 1, 2)
            self.touch(net, y, x)

    def touch(self, net, y, x):
        for bus in self.buses:
            if bus[0] == net and abs(bus[1] - y) < 1e-6:
                bus[3] = min(bus[3], x)
                bus[4] = max(bus[4], x)
                return
        self.buses.append([net, y, bus_width(net), x, x])

    def trunks(self, ports):
        """Draw the buses, and metal 3 trunks over the left part of the block for nets with
        buses in more than one channel and for ports; label the ports on their trunks."""
        nets = sorted({bus[0] for bus in self.buses})
        shared = [n for n in nets if n in ports or sum(b[0] == n for b in self.buses) > 1]
        left = min(bus[3] for bus in self.buses) + TRUNK_INSET
        place = {net: dev.snap(left + i * TRUNK_PITCH) for i, net in enumerate(shared)}
        for net, y, width, xa, xb in self.buses:
            if net in place:
                xa, xb = min(xa, place[net]), max(xb, place[net])
            dev.rail(self.cell, 2, xa - PAD, y - width / 2, xb + PAD, y + width / 2)
        for net, tx in place.items():
            ys = [bus[1] for bus in self.buses if bus[0] == net]
            for y in ys:
                dev.via_stack(self.cell, tx, y, 2, 3)
            y0, y1 = min(ys) - PAD, max(ys) + PAD
            dev.rail(self.cell, 3, tx - TRUNK_WIDTH / 2, y0, tx + TRUNK_WIDTH / 2, y1)
            if net in ports:
                dev.label(self.cell, 3, net, tx, (y0 + y1) / 2)
        missing = set(ports) - set(place)
        if missing:
            raise ValueError(f"ports with no metal: {sorted(missing)}")
        return place

    def inner_straps(self, place):
        """Metal 4 from every bottom inner node's bus to the same net's bus above the top row,
        so that each unit's current crosses its row pair where it flows and not through the
        trunks. Straps over the trunks are left out, their units joined by the buses alone."""
        low = min(place.values()) - TRUNK_WIDTH / 2 - 0.8
        high = max(place.values()) + TRUNK_WIDTH / 2 + 0.8
        for x, lower, upper, units in self.inner:
            if low < x < high:
                continue
            for y in (lower, upper):
                dev.via_stack(self.cell, x, y, 2, 4, columns=units)
            dev.rail(self.cell, 4, x - INNER_STRAP / 2, min(lower, upper) - PAD,
                     x + INNER_STRAP / 2, max(lower, upper) + PAD)


def tracks_up(nets, start):
    """Tracks for nets going up from y = start (the first net nearest): ({net: y}, y above)."""
    out = {}
    edge = start
    for net in nets:
        out[net] = dev.snap(edge + extent(net))
        edge = out[net] + extent(net) + BUS_SPACE
    return out, edge - BUS_SPACE


def sequential(elements, length):
    """x from 0 for a row of ("tap",) and ("fet", gate, left, right) elements, the fingers
    joined into islands where their diffusions meet (turned round if that makes them meet):
    (items, total length)."""
    groups = []
    for element in elements:
        if element[0] == "tap":
            groups.append(["tap"])
            continue
        _, gate, left, right = element
        last = groups[-1] if groups and groups[-1][0] == "fets" else None
        if last is not None and last[2][-1] != left and last[2][-1] == right:
            left, right = right, left
        if last is not None and last[2][-1] == left:
            last[1].append(gate)
            last[2].append(right)
        else:
            groups.append(["fets", [gate], [left, right]])
    items, x, previous = [], 0.0, None
    for group in groups:
        if previous is not None:
            x += TAP_GAP if "tap" in (previous, group[0]) else ISLAND_GAP
        if group[0] == "tap":
            items.append(("tap", x))
            x += TAP_LENGTH
        else:
            items.append(("fets", x, group[1], group[2]))
            x += dev.row_length(len(group[1]), length)
        previous = group[0]
    return items, x


def tap_line(block, x0, x1, y):
    """An n-well tap from x0 to x1 with its Activ at y..y+TAP_LINE, under a VSTIM bus."""
    x0, x1 = dev.snap(x0), dev.snap(x1)
    dev.tap_strip(block.cell, "n", x0, y, x1 - x0, height=TAP_LINE)
    count = max(2, int((x1 - x0 - 1.0) / 5.0) + 1)
    for i in range(count):
        x = dev.snap(x0 + 0.5 + i * (x1 - x0 - 1.0) / (count - 1))
        dev.via_stack(block.cell, x, dev.snap(y + TAP_LINE / 2), 1, 2)
        block.touch("VSTIM", dev.snap(y + TAP_LINE / 2), x)
    block.taps.append(("line", x0, x1, y + TAP_LINE / 2))


def band(block, rows, y, left=0.0, gap=3.0):
    """Rows beside the array, side by side from x = left with their Activ's bottoms level, under
    one strip channel (its lowest bus edge at y) and one gate channel. rows are (kind, width,
    length, elements). Returns the y above the band."""
    placed, x = [], left
    for kind, width, length, elements in rows:
        items, total = sequential(elements, length)
        placed.append((kind, width, length, [(i[0], dev.snap(i[1] + x)) + tuple(i[2:])
                                             for i in items]))
        x += total + gap
    strip_nets, gate_nets = set(), set()
    for kind, _, _, items in placed:
        strip_nets |= {n for i in items if i[0] == "fets" for n in i[3]}
        if any(i[0] == "tap" for i in items):
            strip_nets.add("VSTIM" if kind.endswith("p") else "VSS")
        gate_nets |= {n for i in items if i[0] == "fets" for n in i[2]}
    strip_tracks, top = tracks_up(sorted(strip_nets), y)
    activ = dev.snap(top + CHANNEL_MARGIN)
    highest = max(width for _, width, _, _ in placed)
    gate_tracks, top = tracks_up(sorted(gate_nets),
                                 activ + highest + GATE_METAL_TOP + CHANNEL_MARGIN)
    for kind, width, length, items in placed:
        strips, gates = block.row(kind, width, length, items, activ)
        block.stubs(strips, strip_tracks)
        block.stubs(gates, gate_tracks)
    return top + ROW_SPACE


def fingers(count, gate, a, b):
    """count fingers alternating a-b and b-a, so that neighbours share a diffusion."""
    return [("fet", gate, a, b) if i % 2 == 0 else ("fet", gate, b, a) for i in range(count)]


def array_pair(block, slots, nets, y, centre):
    """One row pair of the array, its lowest bus edge at y. Returns the y above it."""
    wb, lb = BOTTOM
    wt, lt = TOP
    ws, ls = SWITCH
    # the bottom row, laid out from the left; the others follow its gates and rails
    items_b, items_t, items_s = [], [], []
    x = 0.0
    previous = None
    for entry in bottom_sequence(slots):
        if previous is not None:
            x += ISLAND_GAP
        previous = entry
        units = [(DUMMY, "a")] if entry[0] == "dummy" else entry[1]
        row = [finger(unit, "bottom", side) for unit, side in units]
        gates = [f[0] for f in row]
        diffusions = [row[0][1]] + [f[2] for f in row]
        items_b.append(("fets", x, gates, diffusions))
        pitch = lb + 2 * dev.CONT_GATE + dev.CONT_SIZE
        end = x + dev.row_length(len(row), lb)
        for i, (unit, side) in enumerate(units):
            gx = x + dev.END_DIFF + i * pitch + lb / 2
            gate, left, right = finger(unit, "top", side)
            items_t.append(("fets", gx - dev.END_DIFF - lt / 2, [gate], [left, right]))
            gate, left, right = finger(unit, "switch", side)
            xs = x if side == "a" else end - dev.row_length(1, ls)
            items_s.append(("fets", xs, [gate], [left, right]))
        x = end
    shift = dev.snap(centre - x / 2)

    def move(items):
        return [(i[0], dev.snap(i[1] + shift)) + tuple(i[2:]) for i in items]

    items_b, items_t, items_s = move(items_b), move(items_t), move(items_s)

    # from the bottom: switch gate channel, switch row (gates down), channel, bottom row,
    # gate channel, top row (gates down), top strip channel
    switch_gates, edge = tracks_up(nets["switch gates"], y)
    y_switch = dev.snap(edge + CHANNEL_MARGIN + GATE_METAL_TOP)
    lower, edge = tracks_up(nets["lower"], y_switch + ws + CHANNEL_MARGIN)
    y_bottom = dev.snap(edge + CHANNEL_MARGIN)
    middle, edge = tracks_up(nets["gates"], y_bottom + wb + GATE_METAL_TOP + CHANNEL_MARGIN)
    y_top = dev.snap(edge + CHANNEL_MARGIN + GATE_METAL_TOP)
    # as many of the top row's buses as fit run over it, the vias landing on its straps
    names = nets["upper"]
    count = max(n for n in range(len(names) + 1)
                if tracks_up(names[:n], y_top + OVER_ROW)[1] <= y_top + wt)
    upper, _ = tracks_up(names[:count], y_top + OVER_ROW)
    above, edge = tracks_up(names[count:], y_top + wt + CHANNEL_MARGIN)
    upper.update(above)

    inner = {UNITS[u][1] for u in UNITS}
    pitch = lb + 2 * dev.CONT_GATE + dev.CONT_SIZE
    for _, x, gates, diffusions in items_b:
        for i, net in enumerate(diffusions):
            if net in inner:
                cx = x + dev.CONT_ACTIV + dev.CONT_SIZE / 2 + i * pitch
                block.inner.append((dev.snap(cx), lower[net], upper[net],
                                    (i > 0) + (i < len(diffusions) - 1)))
                block.touch(net, lower[net], dev.snap(cx))
                block.touch(net, upper[net], dev.snap(cx))

    strips, gates = block.row("hvp", ws, ls, items_s, y_switch, flip=True)
    block.stubs(gates, switch_gates)
    block.stubs(strips, lower)
    strips, gates = block.row("lvp", wb, lb, items_b, y_bottom)
    block.stubs(strips, lower)
    block.stubs(gates, middle)
    strips, gates = block.row("lvp", wt, lt, items_t, y_top, flip=True)
    block.stubs(gates, middle)
    block.stubs(strips, upper)
    return edge


def mirror_source(lib):
    """Add the cell mirror_source to the gdstk library lib, and return it."""
    return draw(lib).cell


def draw(lib):
    """Draw the cell mirror_source into lib. Returns the Block, which also lists the fingers,
    taps and rows as drawn, for checks of centroids and tap distances."""
    cell = lib.new_cell(NAME)
    block = Block(cell)
    grid = plan()

    # HV NMOS of the NAND and the inverter, out of the n-well
    y = band(block, [
        ("hvn", 0.6, 0.45, [("tap",), ("fet", "OUT_ENB", "nd", "ndm"),
                            ("fet", "TEST_ENB", "ndm", "VSS"), ("tap",)]),
        ("hvn", 3.0, 0.45, [("tap",), ("fet", "nd", "off", "VSS"), ("tap",)]),
    ], 0.0) + 2.0
    # HV PMOS and the clamp beside the array
    y = band(block, [
        ("hvp", 5.0, 0.5, [("tap",)] + fingers(30, "VCP", "pd", "S") + [("tap",)]
         + fingers(30, "VCP", "pd", "S") + [("tap",)]),
        ("hvp", 0.6, 0.45, [("tap",),
                            ("fet", "TRIM0B", "PRG", "g0"), ("fet", "TRIM0", "g0", "VSTIM"),
                            ("fet", "TRIM1", "VSTIM", "g1"), ("fet", "TRIM1B", "g1", "PRG"),
                            ("fet", "TRIM2B", "PRG", "g2"), ("fet", "TRIM2", "g2", "VSTIM"),
                            ("fet", "TRIM3", "VSTIM", "g3"), ("fet", "TRIM3B", "g3", "PRG"),
                            ("fet", "TRIM4B", "PRG", "g4"), ("fet", "TRIM4", "g4", "VSTIM"),
                            ("fet", "HALF", "VSTIM", "gh"), ("fet", "HALFB", "gh", "PRG"),
                            ("tap",),
                            ("fet", "OUT_ENB", "VSTIM", "nd"), ("fet", "TEST_ENB", "nd", "VSTIM"),
                            ("tap",)]),
        ("hvp", 0.3, 0.45, [("tap",), ("fet", "TRIM0", "t0i", "VSTIM"),
                            ("fet", "TRIM1", "VSTIM", "t1i"), ("fet", "TRIM2", "t2i", "VSTIM"),
                            ("fet", "TRIM3", "VSTIM", "t3i"), ("fet", "TRIM4", "t4i", "VSTIM"),
                            ("fet", "HALF", "VSTIM", "thi"), ("fet", "HALF", "pth", "VSTIM"),
                            ("fet", "TRIM4", "VSTIM", "pt4"), ("fet", "TRIM3", "pt3", "VSTIM"),
                            ("fet", "TRIM2", "VSTIM", "pt2"), ("fet", "TRIM1", "pt1", "VSTIM"),
                            ("fet", "TRIM0", "VSTIM", "pt0"), ("tap",)]),
        ("hvp", 3.0, 0.45, [("tap",)] + fingers(2, "nd", "off", "VSTIM") + [("tap",)]),
        ("lvp", 0.5, 1.0, [("tap",), ("fet", "cl", "VSTIM", "cl"), ("fet", "PRG", "cl", "PRG"),
                           ("tap",)]),
    ], y)

    # the LV array, every row pair drawn alike so that the rows sit point-symmetric
    units = {u for row in grid for slot in row for u in slot if u != DUMMY}
    nets = {
        "switch gates": sorted({UNITS[u][4] for u in units} | {"VSTIM"}),
        # the switch row's VSTIM nearest it, then the rails, then the inner nodes
        "lower": (["VSTIM"] + sorted({UNITS[u][0] for u in units})
                  + sorted({UNITS[u][1] for u in units})),
        "gates": sorted({UNITS[u][3] for u in units} | {"VSTIM"}),
        "upper": sorted({UNITS[u][1] for u in units} | {UNITS[u][2] for u in units} | {"VSTIM"}),
    }
    centre = ARRAY_CENTRE
    lines = [y]
    y += TAP_LINE + ROW_SPACE
    for k in range(PAIRS):
        y = array_pair(block, grid[k], nets, y, centre) + ROW_SPACE
        lines.append(y)
        y += TAP_LINE + ROW_SPACE
    array = [row[2] for row in block.rows[-3 * PAIRS:]]
    for y_line in lines:
        tap_line(block, min(b[0] for b in array), max(b[2] for b in array), y_line)

    # one n-well on VSTIM over every PMOS row
    boxes = [row[2] for row in block.rows if row[0].endswith("p")]
    boxes += [(tap[1], tap[3] - TAP_LINE / 2, tap[2], tap[3] + TAP_LINE / 2)
              for tap in block.taps if tap[0] == "line"]
    dev.rect(cell, dev.NWELL, min(b[0] for b in boxes) - WELL_MARGIN,
             min(b[1] for b in boxes) - WELL_MARGIN,
             max(b[2] for b in boxes) + WELL_MARGIN, max(b[3] for b in boxes) + WELL_MARGIN)
    block.inner_straps(block.trunks(PORTS))
    return block
