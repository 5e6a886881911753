from collections import defaultdict

from layout import devices as dev

ISLAND_GAP = 0.6
TAP_HEIGHT = 0.6
RAIL_WIDTH = 0.3
RAIL_PITCH = 0.6
BUS_WIDTH = 0.4
BUS_PITCH = 1.0
CENTRE = 70.0
BOTTOM_LENGTH = 2.2
SWITCH_LENGTH = 0.13
SOURCE_STRAP = 0.8     # metal 3 from each bottom finger to its switch
INNER_STRAP = 0.6      # metal 4 width for each bottom finger served
PLATE_DEPTH = 2.5
BOTTOM_MARGIN = 0.55   # room for two-row via pads on the outer rails

SWITCHES = {"N10B": "XS10", "N1B": "XS1", "N2B": "XS2"}
SWITCHED = {"n1s", "n2s", "n10s"}

# source, drain and gate of each drawn device
DEVICES = {
    "N1T": ("n1i", "DIN", "DIN"),
    "N2T": ("n2i", "d2", "DIN"),
    "N10T": ("n10i", "d10", "DIN"),
    "N1B": ("n1s", "n1i", "DIN"),
    "N2B": ("n2s", "n2i", "DIN"),
    "N10B": ("n10s", "n10i", "DIN"),
    "XS1": ("VSS", "n1s", "VDD"),
    "XS2": ("VSS", "n2s", "FEED_EN"),
    "XS10": ("VSS", "n10s", "on"),
    "XC10": ("d10", "K", "VCN"),
    "XC2": ("d2", "FEED", "VCN"),
    "dummy": ("VSS", "VSS", "VSS"),
}

PORTS = ["DIN", "K", "FEED", "VCN", "FEED_EN", "OUT_EN", "TEST_EN", "VDD", "VSS"]


def fingers(runs):
    """Fingers of runs [(device, count)], each as (device, left role, right role), alternating
    so that neighbours of one device share a diffusion."""
    out = []
    for device, count in runs:
        for i in range(count):
            out.append((device, "S", "D") if i % 2 == 0 else (device, "D", "S"))
    return out


def mirrored(runs):
    """A half row of fingers followed by its mirror image, for a common centroid on x."""
    half = fingers(runs)
    return half + [(device, right, left) for device, left, right in reversed(half)]


def packed(groups, length, x_center):
    """Left ends of islands packed ISLAND_GAP apart about x_center."""
    widths = [dev.row_length(len(roles) - 1, length) for _, roles in groups]
    x = x_center - (sum(widths) + ISLAND_GAP * (len(groups) - 1)) / 2
    out = []
    for width in widths:
        out.append(x)
        x += width + ISLAND_GAP
    return out


def diffusion_x(x, length, index):
    return x + dev.CONT_ACTIV + dev.CONT_SIZE / 2 + index * (length + 2 * dev.CONT_GATE + dev.CONT_SIZE)


def islands(sequence):
    """Split fingers into Activ islands wherever device or shared diffusion changes."""
    groups = []
    for device, left, right in sequence:
        if groups and groups[-1][0] == device and groups[-1][1][-1] == left:
            groups[-1][1].append(right)
        else:
            groups.append((device, [left, right]))
    return groups


class Block:
    def __init__(self, cell):
        self.cell = cell
        self.rails = defaultdict(list)
        self.taps = []
        self.ceiling = 0.0
        self.after_tap = False

    def rail(self, net, x0, x1, y):
        dev.rail(self.cell, 2, x0, y - RAIL_WIDTH / 2, x1, y + RAIL_WIDTH / 2)
        self.rails[net].append((x0, x1, y))

    def tap(self, x0, x1, y):
        box = dev.tap_strip(self.cell, "p", x0, y, x1 - x0, TAP_HEIGHT)
        self.taps.append(box)
        return box

    def row(self, kind, width, length, sequence, tracks, gate_nets, x_center, gap=0.6, flip=False,
            at=None, places=None, track_vias=True, margin=0.4):
        """Place a row of islands centred on x_center above the block's ceiling (or with its
        Activ at y = at), with dummies at both ends, a tap strip on the strap side, M2 rails for
        the diffusion nets in `tracks` (bottom to top) and a gate channel for `gate_nets`.
        A flipped row has its gates below. With places, sequence is a list of islands
        (device, roles) that start at those x, dummies included. track_vias=False leaves the
        straps' vias to the rails to the caller, and margin keeps the outer rails off the Activ's
        edges."""
        if places is None:
            groups = [("dummy", ["VSS"] * 3)] + islands(sequence) + [("dummy", ["VSS"] * 3)]
            places = packed(groups, length, x_center)
        else:
            groups = sequence
        total = places[-1] + dev.row_length(len(groups[-1][1]) - 1, length) - places[0]
        x = places[0]
        channel = 0.31 + (len(gate_nets) - 1) * RAIL_PITCH + 0.2
        oxide = 0.8 if kind.startswith("hv") else 0.46
        if flip:
            y = self.ceiling + max(channel, oxide) + 0.3
        else:
            # pSD.b keeps two tap strips 0.31 apart
            y = self.ceiling + (0.5 if self.after_tap else 0.0) + TAP_HEIGHT + gap
        if at is not None:
            if at < y - 1e-6:
                raise ValueError(f"row at y = {at:.3f} overlaps the one below (lowest {y:.3f})")
            y = at
        tap_y = y + width + gap if flip else y - gap - TAP_HEIGHT
        self.tap(x - 0.5, x + total + 0.5, tap_y)

        rows = []
        for (device, roles), x in zip(groups, places):
            source, drain, gate = DEVICES[device]
            nets = [source if role == "S" else drain if role == "D" else role for role in roles]
            row = dev.finger_row(self.cell, kind, x, y, width, length, [gate] * (len(nets) - 1), nets,
                                 strap_ext=gap + 0.1, extend={"VSS"}, flip=flip)
            rows.append(row)
        x0, x1 = rows[0].activ[0], rows[-1].activ[2]

        # diffusion rails over the Activ
        for net, track in zip(tracks, rows[0].tracks(len(tracks), margin)):
            for row in rows:
                for sx, n in row.diffusions:
                    if n == net and track_vias:
                        dev.via_stack(self.cell, sx, track, 1, 2, pad=dev.STRAP_PAD)
            self.rail(net, x0, x1, track)

        # gate channel beyond the gate strips
        gate_y = rows[0].gate_y
        step = -RAIL_PITCH if flip else RAIL_PITCH
        for k, net in enumerate(gate_nets):
            ry = gate_y + k * step
            for row in rows:
                for gx, n in row.gates:
                    if n != net:
                        continue
                    if k > 0:
                        reach = ry - 0.15 if flip else ry + 0.15
                        dev.rect(self.cell, dev.METAL[1], gx - dev.STRAP_WIDTH / 2, gate_y,
                                 gx + dev.STRAP_WIDTH / 2, reach)
                        dev.via_stack(self.cell, gx, ry, 1, 2, pad=dev.STRAP_PAD)
                    else:
                        dev.via_stack(self.cell, gx, ry, 1, 2, pad=dev.GATE_PAD_METAL)
            self.rail(net, x0, x1, ry)

        self.after_tap = flip
        if flip:
            self.ceiling = tap_y + TAP_HEIGHT
        else:
            top = max(r.outline[3] for r in rows)
            self.ceiling = max(top + 0.3, gate_y + (len(gate_nets) - 1) * RAIL_PITCH + 0.5)
        return rows

    def buses(self, order, x_right):
        """Run one vertical M3 bus per net left of x_right, joined to every M2 rail of the net
        and to every tap (VSS)."""
        positions = {}
        for i, net in enumerate(order):
            positions[net] = x_right - i * BUS_PITCH
        for net, rails in self.rails.items():
            if net not in positions:
                continue
            bx = positions[net]
            ys = []
            for x0, x1, y in rails:
                dev.rail(self.cell, 2, bx - 0.2, y - RAIL_WIDTH / 2, x0, y + RAIL_WIDTH / 2)
                dev.via_stack(self.cell, bx, y, 2, 3)
                ys.append(y)
            if net == "VSS":
                for tx0, ty0, tx1, ty1 in self.taps:
                    ty = (ty0 + ty1) / 2
                    dev.rail(self.cell, 1, bx - 0.2, ty0, tx0, ty1)
                    dev.via_stack(self.cell, bx, ty, 1, 3)
                    ys.append(ty)
            dev.rail(self.cell, 3, bx - BUS_WIDTH / 2, min(ys) - 0.2, bx + BUS_WIDTH / 2, max(ys) + 0.2)
            if net in PORTS:
                dev.label(self.cell, 3, net, bx, min(ys))
        return positions


def logic(block, x, y):
    """The output-enable NOR and its inverter, NMOS left and PMOS right in one n-well, with a
    channel of diffusion rails below and of gate rails above."""
    cell = block.cell
    length = 0.13
    channel = ["VSS", "off", "on", "nr1", "VDD"]
    depth = RAIL_PITCH * len(channel) + 0.3
    block.tap(x - 1.0, x + 14.0, y - depth - 0.6 - TAP_HEIGHT)
    parts = [
        ("lvn", 0.3, ["OUT_EN"], ["off", "VSS"]),
        ("lvn", 0.3, ["TEST_EN"], ["VSS", "off"]),
        ("lvn", 2.0, ["off"], ["on", "VSS"]),
        ("lvp", 0.6, ["OUT_EN"], ["VDD", "nr1"]),
        ("lvp", 0.6, ["TEST_EN"], ["nr1", "off"]),
        ("lvp", 2.0, ["off", "off"], ["VDD", "on", "VDD"]),
    ]
    rows = []
    cx = x
    for kind, width, gates, nets in parts:
        if kind == "lvp" and rows and rows[-1].kind == "lvn":
            cx += 1.5
        row = dev.finger_row(cell, kind, cx, y, width, length, gates, nets, strap_ext=depth)
        rows.append(row)
        cx = row.activ[2] + 1.2
    pmos = [r for r in rows if r.kind == "lvp"]

    # n-well tap right of the PMOS, joined to VDD below
    ntap_x = cx
    ntap = dev.tap_strip(cell, "n", ntap_x, y, 1.0, 2.0)
    well = (pmos[0].outline[0], min(r.outline[1] for r in pmos), ntap_x + 1.24,
            max(r.outline[3] for r in pmos))
    dev.rect(cell, dev.NWELL, *well)

    # diffusion channel
    x0, x1 = rows[0].activ[0], ntap_x + 1.0
    for k, net in enumerate(channel):
        ry = y - 0.6 - k * RAIL_PITCH
        for row in rows:
            for sx, n in row.diffusions:
                if n == net:
                    dev.via_stack(cell, sx, ry, 1, 2, pad=dev.STRAP_PAD)
        block.rail(net, x0, x1, ry)
        if net == "VDD":
            dev.rect(cell, dev.METAL[1], ntap_x + 0.3, ry - 0.2, ntap_x + 0.7, ntap[1])
            dev.via_stack(cell, ntap_x + 0.5, ry, 1, 2)

    # gate channel, above the tallest island
    gate_nets = ["OUT_EN", "TEST_EN", "off"]
    base = max(r.gate_y for r in rows) + 0.6
    for k, net in enumerate(gate_nets):
        ry = base + k * RAIL_PITCH
        for row in rows:
            for gx, n in row.gates:
                if n == net:
                    dev.rect(cell, dev.METAL[1], gx - dev.STRAP_WIDTH / 2, row.gate_y,
                             gx + dev.STRAP_WIDTH / 2, ry + 0.15)
                    dev.via_stack(cell, gx, ry, 1, 2, pad=dev.STRAP_PAD)
        block.rail(net, x0, x1, ry)
    block.ceiling = max(base + (len(gate_nets) - 1) * RAIL_PITCH + 0.5, well[3] + 0.3)
    return rows


def sources(groups, places, length):
    """Source diffusions of the bottom row as (x, device, fingers beside it)."""
    out = []
    for (device, roles), x in zip(groups, places):
        if device == "dummy":
            continue
        for i, role in enumerate(roles):
            if role == "S":
                out.append((diffusion_x(x, length, i), device, (i > 0) + (i < len(roles) - 1)))
    return out


def drains(groups, places, length):
    """Drain diffusions of the bottom row as (x, net, fingers beside it)."""
    out = []
    for (device, roles), x in zip(groups, places):
        if device == "dummy":
            continue
        for i, role in enumerate(roles):
            if role == "D":
                out.append((diffusion_x(x, length, i), DEVICES[device][1],
                            (i > 0) + (i < len(roles) - 1)))
    return out


def switch_plan(bottom_sources, length):
    """Switch islands of two fingers, one for every bottom finger, centred under its source
    diffusion, with dummies at both ends: (islands, left ends)."""
    span = dev.row_length(2, length)
    groups, places = [], []
    for sx, device, count in bottom_sources:
        offsets = [0.0] if count == 1 else [-(span + ISLAND_GAP) / 2, (span + ISLAND_GAP) / 2]
        for offset in offsets:
            groups.append((SWITCHES[device], ["S", "D", "S"]))
            places.append(sx + offset - span / 2)
    for a, b in zip(places, places[1:]):
        if b - a < span + ISLAND_GAP - 1e-6:
            raise ValueError(f"switch islands at x = {a:.2f} and {b:.2f} overlap")
    groups = [("dummy", ["VSS"] * 3)] + groups + [("dummy", ["VSS"] * 3)]
    places = [places[0] - span - ISLAND_GAP] + places + [places[-1] + span + ISLAND_GAP]
    return groups, places


def mirror_sink(lib):
    """Draw the sink mirror into lib as cell mirror_sink and return the cell."""
    cell = lib.new_cell("mirror_sink")
    block = Block(cell)

    logic(block, 0.0, 6.0)

    # bottom devices planned first, since the switches sit under their sources
    bottom = mirrored([("N10B", 5), ("N1B", 1), ("N10B", 5), ("N2B", 1)])
    bottom_groups = [("dummy", ["VSS"] * 3)] + islands(bottom) + [("dummy", ["VSS"] * 3)]
    bottom_places = packed(bottom_groups, BOTTOM_LENGTH, CENTRE)
    bottom_sources = sources(bottom_groups, bottom_places, BOTTOM_LENGTH)

    # output and replica switches, two fingers under every bottom finger
    groups, places = switch_plan(bottom_sources, SWITCH_LENGTH)
    switch_rows = block.row("lvn", 2.0, SWITCH_LENGTH, groups, [], ["on", "VDD", "FEED_EN"], CENTRE,
                            places=places)
    plate = ground_plate(block, switch_rows)

    # top devices in four rows, mirrored about the bottom devices' row
    top_a = mirrored([("N10T", 6), ("N1T", 2), ("N10T", 8), ("N2T", 2), ("N10T", 6)])
    top_b = mirrored([("N10T", 6), ("N2T", 2), ("N10T", 8), ("N1T", 2), ("N10T", 6)])
    top_tracks = ["n1i", "DIN", "n2i", "d2", "n10i", "d10"]
    bottom_tracks = ["n1s", "n1i", "n2s", "n2i", "n10s", "n10i"]
    tops = []
    tops.append(block.row("lvn", 5.0, 2.0, top_a, top_tracks, ["DIN"], CENTRE))
    tops.append(block.row("lvn", 5.0, 2.0, top_b, top_tracks, ["DIN"], CENTRE))
    outer, inner = tops[0][0].activ[1], tops[1][0].activ[1]
    centre_rows = block.row("lvn", 5.0, BOTTOM_LENGTH, bottom_groups, bottom_tracks, ["DIN"], CENTRE,
                            places=bottom_places, track_vias=False, margin=BOTTOM_MARGIN)
    centre = centre_rows[0].activ[1]
    tops.append(block.row("lvn", 5.0, 2.0, top_b, top_tracks[::-1], ["DIN"], CENTRE, flip=True,
                          at=2 * centre - inner))
    tops.append(block.row("lvn", 5.0, 2.0, top_a, top_tracks[::-1], ["DIN"], CENTRE, flip=True,
                          at=2 * centre - outer))

    source_straps(cell, bottom_sources, centre_rows, bottom_tracks, switch_rows)
    inner_straps(cell, drains(bottom_groups, bottom_places, BOTTOM_LENGTH), centre_rows,
                 bottom_tracks, tops, [top_tracks, top_tracks, top_tracks[::-1], top_tracks[::-1]])

    # hv cascodes
    cascodes = fingers([("XC10", 30)]) + fingers([("XC2", 6)]) + fingers([("XC10", 30)])
    for _ in range(2):
        block.row("hvn", 5.0, 1.5, cascodes, ["d10", "K", "d2", "FEED"], ["VCN"], CENTRE, gap=0.9)

    order = ["VSS", "VDD", "DIN", "n1i", "n2i", "n10i", "n1s", "n2s", "n10s", "d2", "d10",
             "K", "FEED", "VCN", "on", "off", "FEED_EN", "OUT_EN", "TEST_EN"]
    positions = block.buses(order, -3.0)

    # the plate's own way to the ground bus, beside the tap's
    x0, y0, x1, y1 = plate
    tap = block.taps[1]
    dev.rail(cell, 2, positions["VSS"] - 0.2, tap[1], x0, tap[3])
    return cell


def track_y(rows, tracks, net, margin=0.4):
    return dict(zip(tracks, rows[0].tracks(len(tracks), margin)))[net]


def stack_size(count):
    """Via columns and rows on a bottom or top strap serving `count` fingers: two cuts a finger,
    and a single column at island ends, where a neighbour's strap is 0.9 um away."""
    return (1, 2) if count == 1 else (2, 2)


def source_straps(cell, bottom_sources, centre_rows, tracks, switch_rows):
    """A metal 3 strap from every bottom finger's source straight down to the drain of its own
    switch island, all alike, so that every bottom finger sees the same drop to its switch."""
    switch_drains = sorted(sx for row in switch_rows for sx, net in row.diffusions
                           if net in SWITCHED)
    switch_y = (switch_rows[0].activ[1] + switch_rows[0].activ[3]) / 2
    for sx, device, count in bottom_sources:
        y = track_y(centre_rows, tracks, DEVICES[device][0], BOTTOM_MARGIN)
        columns, rows = stack_size(count)
        pad = dev.via_stack(cell, sx, y, 1, 3, columns=columns, rows=rows)
        served = [dx for dx in switch_drains if abs(dx - sx) < 1.5]
        if len(served) != count:
            raise AssertionError(f"source at x = {sx:.2f} finds {len(served)} switch drains")
        for dx in served:
            dev.via_stack(cell, dx, switch_y, 1, 3, rows=2, pad=(dev.STRAP_WIDTH, 0.78))
            dev.rail(cell, 3, dx - SOURCE_STRAP / 2, switch_y - 0.39, dx + SOURCE_STRAP / 2, pad[3])
        if count > 1:
            dev.rail(cell, 3, min(served) - SOURCE_STRAP / 2, pad[1], max(served) + SOURCE_STRAP / 2,
                     pad[3])


def inner_straps(cell, bottom_drains, centre_rows, tracks, tops, top_tracks):
    """A metal 4 strap from every bottom drain across the four top rows, joined to its net's rail
    in each, its width and via count in proportion to the fingers it serves."""
    for dx, net, count in bottom_drains:
        y = track_y(centre_rows, tracks, net, BOTTOM_MARGIN)
        columns, rows = stack_size(count)
        ys = [y]
        dev.via_stack(cell, dx, y, 1, 4, columns=columns, rows=rows)
        for top_rows, names in zip(tops, top_tracks):
            ty = track_y(top_rows, names, net)
            dev.via_stack(cell, dx, ty, 2, 4, columns=columns, rows=rows)
            ys.append(ty)
        half = INNER_STRAP * count / 2
        dev.rail(cell, 4, dx - half, min(ys) - 0.4, dx + half, max(ys) + 0.4)


def ground_plate(block, switch_rows):
    """Metal 2 and 3 over the switch row's tap strip and below it, joined to every switch
    source strap, so that the three switches return to ground at one potential."""
    cell = block.cell
    x0, y0, x1, y1 = block.taps[-1]
    ty = (y0 + y1) / 2
    for row in switch_rows:
        for sx, net in row.diffusions:
            if net == "VSS":
                dev.via_stack(cell, sx, ty, 1, 3)
    plate = (x0, y0 - PLATE_DEPTH, x1, y1)
    for metal in (2, 3):
        dev.rail(cell, metal, *plate)
    return plate
