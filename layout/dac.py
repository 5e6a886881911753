import gdstk

from layout import devices as dev

UNITS = 31
COLUMNS = 7        # active slots in a row, centre slot in the middle
ROWS = 5
SLOT_WIDTH = 7.0
SLOT_HEIGHT = 7.2

# unit stack, left to right: source, cascode, switch (width, length)
SOURCE = (1.0, 4.0)
CASCODE = (1.0, 0.5)
SWITCH = (1.0, 0.13)
STACK_X = 0.3
STACK_Y = 4.71

# y of the slot's rails and pads (um, from the slot's bottom edge)
PTAP = (0.0, 0.6)
NMOS_Y = 1.25
WELL_BOTTOM = 1.8
WELL_TOP = 6.1
EN_Y = 2.05
PMOS_ACTIV = (2.36, 2.66)
RAILS = {"VDD_LOW": (3.15, 0.4), "VBPC": (3.8, 0.3), "VBP": (4.4, 0.3), "VDD": (6.2, 0.4), "OUT": (6.85, 0.4)}
NTAP_X = (3.6, 4.4)

# inverter rules for the 0.15 um NMOS, whose contacts sit on wider Activ pads (as the kit's
# PCell draws a finger under 0.3 um): the gate keeps 0.14 um from the contacts instead of 0.11
PAD_CONT_GATE = 0.14
NARROW = 0.15
PMOS_WIDTH = 0.3
LOGIC_LENGTH = 0.13

# EN tracks on metal 3, one per active row in every column, run down to the array's bottom edge
TRACK_X = 0.9
TRACK_PITCH = 0.65
TRACK_WIDTH = 0.3
EN_FOOT = 1.2

# trunks left and right of the array, outermost first
TRUNKS = [("VSS", 1, 0.6), ("VDD", 3, 0.8), ("OUT", 3, 0.8), ("VBP", 3, 0.4), ("VBPC", 3, 0.4)]
TRUNK_PITCH = 1.3
TRUNK_GAP = 1.0


def centred_order():
    """Slots (column, row) of EN0 to EN30 in the active grid.

    EN0 takes the centre slot and every later pair of units takes two slots point-symmetric
    about it, so the partial sums after every odd code have their centroid at the centre and
    linear gradients cancel there. The pairs follow a greedy order that keeps the running sum of
    x^2, y^2 and xy against their array means smallest, which bounds the quadratic part of the
    INL. The four corner slots hold dummies, since the array has 34 slots round the centre.
    """
    mid_x, mid_y = (COLUMNS - 1) / 2, (ROWS - 1) / 2

    def terms(slot):
        x, y = (slot[0] - mid_x) / mid_x, (slot[1] - mid_y) / mid_y
        return (x * x, y * y, x * y)

    centre = (COLUMNS // 2, ROWS // 2)
    corners = {(0, 0), (COLUMNS - 1, 0), (0, ROWS - 1), (COLUMNS - 1, ROWS - 1)}
    pairs, seen = [], {centre}
    for row in range(ROWS):
        for column in range(COLUMNS):
            slot = (column, row)
            if slot in seen or slot in corners:
                continue
            partner = (COLUMNS - 1 - column, ROWS - 1 - row)
            seen |= {slot, partner}
            pairs.append((slot, partner))
    slots = [centre] + [s for pair in pairs for s in pair]
    if len(slots) != UNITS:
        raise AssertionError(f"{len(slots)} slots planned for {UNITS} units")
    mean = [sum(terms(s)[k] for s in slots) / UNITS for k in range(3)]

    def after(run, slot, count):
        return [run[k] + count * (terms(slot)[k] - mean[k]) for k in range(3)]

    run = after([0.0] * 3, centre, 1)
    order = [centre]
    while pairs:
        def worst(pair):
            return max(max(map(abs, after(run, pair[0], 1))), max(map(abs, after(run, pair[0], 2))))
        best = min(pairs, key=lambda pair: (worst(pair), pair))
        pairs.remove(best)
        order += list(best)
        run = after(run, best[0], 2)
    return order


def stack(cell, dummy):
    """The unit's source, cascode and switch in one Activ, gate contacts below it. Returns the
    x of the diffusions and of the gates."""
    rows, x = [], STACK_X
    nets = [("VBP", "VDD", "src"), ("VBPC", "src", "cas"), ("ENB", "cas", "OUT")]
    for (width, length), (gate, left, right) in zip((SOURCE, CASCODE, SWITCH), nets):
        if dummy:
            gate, left, right = "VDD", "VDD", "VDD"
        row = dev.finger_row(cell, "lvp", x, STACK_Y, width, length, [gate], [left, right], flip=True)
        rows.append(row)
        # neighbouring rows share their end diffusion, contacts and strap
        x = row.activ[2] - 2 * (dev.CONT_ACTIV + dev.CONT_SIZE / 2)
    diffusions = [rows[0].diffusions[0][0]] + [row.diffusions[1][0] for row in rows]
    gates = [row.gates[0][0] for row in rows]
    return diffusions, gates, rows[0].gate_y


def strap_to(cell, x, y_from, rail):
    """Metal 1 from y_from to a rail's centre, with a via up to it."""
    y = RAILS[rail][0]
    dev.rect(cell, dev.METAL[1], x - dev.STRAP_WIDTH / 2, y_from, x + dev.STRAP_WIDTH / 2,
             y + dev.STRAP_PAD[1] / 2)
    dev.via_stack(cell, x, y, 1, 2, pad=dev.STRAP_PAD)


def inverter(cell, gx):
    """The enable inverter, its gate at gx: the 0.15 um NMOS on Activ pads above the substrate
    tap, the PMOS above it in the well, the gate contact on a poly tab to their left."""
    length = LOGIC_LENGTH
    half_pad = dev.CONT_SIZE / 2 + dev.CONT_ACTIV
    vss_x = gx - PAD_CONT_GATE - dev.CONT_SIZE / 2
    nenb_x = gx + length + PAD_CONT_GATE + dev.CONT_SIZE / 2
    for cx in (vss_x, nenb_x):
        dev.rect(cell, dev.ACTIV, cx - half_pad, NMOS_Y - half_pad, cx + half_pad, NMOS_Y + half_pad)
        dev.rect(cell, dev.CONT, cx - dev.CONT_SIZE / 2, NMOS_Y - dev.CONT_SIZE / 2,
                 cx + dev.CONT_SIZE / 2, NMOS_Y + dev.CONT_SIZE / 2)
    dev.rect(cell, dev.ACTIV, vss_x - half_pad, NMOS_Y - NARROW / 2, nenb_x + half_pad, NMOS_Y + NARROW / 2)

    low, high = PMOS_ACTIV
    vdd_x = gx - dev.CONT_GATE - dev.CONT_SIZE / 2
    penb_x = gx + length + dev.CONT_GATE + dev.CONT_SIZE / 2
    dev.rect(cell, dev.ACTIV, vdd_x - half_pad, low, penb_x + half_pad, high)
    for cx in (vdd_x, penb_x):
        dev.contact_column(cell, cx, low + dev.CONT_ACTIV, high - dev.CONT_ACTIV)
    dev.rect(cell, dev.PSD, vdd_x - half_pad - 0.18, low - 0.3, penb_x + half_pad + 0.18, high + 0.3)

    # gate, one poly line through both devices, contacted on a tab at EN_Y
    dev.rect(cell, dev.GATPOLY, gx, NMOS_Y - NARROW / 2 - dev.POLY_ENDCAP, gx + length, high + dev.POLY_ENDCAP)
    en_x = gx - 0.7
    dev.rect(cell, dev.GATPOLY, en_x - 0.15, EN_Y - 0.15, gx + length, EN_Y + 0.15)
    dev.rect(cell, dev.CONT, en_x - dev.CONT_SIZE / 2, EN_Y - dev.CONT_SIZE / 2,
             en_x + dev.CONT_SIZE / 2, EN_Y + dev.CONT_SIZE / 2)
    dev.via_stack(cell, en_x, EN_Y, 1, 2)

    # VSS down to the tap, VDD up to its rail, ENB up to the switch gate
    dev.rect(cell, dev.METAL[1], vss_x - dev.STRAP_WIDTH / 2, PTAP[1] - 0.05, vss_x + dev.STRAP_WIDTH / 2,
             NMOS_Y + half_pad)
    strap_to(cell, vdd_x, low, "VDD_LOW")
    return en_x, (min(nenb_x, penb_x) - dev.STRAP_WIDTH / 2 + 0.02, NMOS_Y - half_pad,
                  max(nenb_x, penb_x) + dev.STRAP_WIDTH / 2 - 0.02)


def slot(dummy):
    """One slot of the array, a unit or a dummy, with its share of every rail. Returns the cell
    and the x of the EN contact (None for a dummy)."""
    cell = gdstk.Cell("dummy" if dummy else "unit")
    dev.tap_strip(cell, "p", 0.0, PTAP[0], SLOT_WIDTH, PTAP[1] - PTAP[0])
    dev.rect(cell, dev.NWELL, 0.0, WELL_BOTTOM, SLOT_WIDTH, WELL_TOP)
    for name, (y, width) in RAILS.items():
        dev.rail(cell, 2, 0.0, y - width / 2, SLOT_WIDTH, y + width / 2)

    # well tap under the source, joined to the lower VDD rail
    ntap = dev.tap_strip(cell, "n", NTAP_X[0], PMOS_ACTIV[0], NTAP_X[1] - NTAP_X[0],
                         PMOS_ACTIV[1] - PMOS_ACTIV[0])
    strap_to(cell, (NTAP_X[0] + NTAP_X[1]) / 2, ntap[3] - 0.05, "VDD_LOW")

    diffusions, gates, gate_y = stack(cell, dummy)
    top = STACK_Y + SOURCE[0]
    if dummy:
        for x in diffusions:
            strap_to(cell, x, top - 0.05, "VDD")
        # every gate on one strip, down to the lower VDD rail
        dev.rect(cell, dev.METAL[1], gates[0] - 0.2, gate_y - dev.GATE_METAL / 2, gates[-1] + 0.2,
                 gate_y + dev.GATE_METAL / 2)
        strap_to(cell, gates[1], gate_y, "VDD_LOW")
        return cell, None

    strap_to(cell, diffusions[0], top - 0.05, "VDD")
    strap_to(cell, diffusions[-1], top - 0.05, "OUT")
    dev.via_stack(cell, gates[0], gate_y, 1, 2, pad=dev.GATE_PAD_METAL)
    strap_to(cell, gates[1], gate_y, "VBPC")

    # inverter under the switch, its ENB contacts in line with the switch gate
    gx = gates[2] - (LOGIC_LENGTH + dev.CONT_GATE + dev.CONT_SIZE / 2)
    en_x, (x0, y0, x1) = inverter(cell, gx)
    dev.rect(cell, dev.METAL[1], x0, y0, x1, gate_y)
    return cell, en_x


def dac(lib):
    """Draw the thermometer DAC into lib as cell dac and return the cell."""
    cell = lib.new_cell("dac")
    unit, en_x = slot(False)
    dummy, _ = slot(True)
    order = centred_order()
    places = {s: index for index, s in enumerate(order)}

    # active grid with a ring of dummies
    columns, rows = COLUMNS + 2, ROWS + 2
    width, height = columns * SLOT_WIDTH, rows * SLOT_HEIGHT
    for row in range(rows):
        for column in range(columns):
            active = (column - 1, row - 1)
            source = unit if active in places else dummy
            cell.add(gdstk.Reference(source, (column * SLOT_WIDTH, row * SLOT_HEIGHT)))
    cell.flatten()

    # EN tracks down to the bottom edge, labelled there
    for (column, row), index in places.items():
        x0 = (column + 1) * SLOT_WIDTH
        y = (row + 1) * SLOT_HEIGHT + EN_Y
        tx = x0 + TRACK_X + row * TRACK_PITCH
        dev.rail(cell, 2, tx - 0.2, y - 0.2, x0 + en_x, y + 0.2)
        dev.via_stack(cell, tx, y, 2, 3)
        dev.rail(cell, 3, tx - TRACK_WIDTH / 2, -EN_FOOT, tx + TRACK_WIDTH / 2, y + 0.2)
        dev.label(cell, 3, f"EN{index}", tx, -EN_FOOT + 0.15)

    # trunks at both ends, every rail fed from both
    for side in (-1, 1):
        for k, (net, metal, trunk_width) in enumerate(TRUNKS):
            offset = TRUNK_GAP + (len(TRUNKS) - 1 - k) * TRUNK_PITCH
            x = -offset if side < 0 else width + offset
            outer = TRUNK_GAP + (len(TRUNKS) - 1) * TRUNK_PITCH + 0.5
            dev.rail(cell, metal, x - trunk_width / 2, 0.0, x + trunk_width / 2, height)
            for row in range(rows):
                base = row * SLOT_HEIGHT
                if net == "VSS":
                    reach = -outer if side < 0 else width + outer
                    dev.rail(cell, 1, min(0.0, reach) if side < 0 else width, base + PTAP[0] + 0.02,
                             0.0 if side < 0 else reach, base + PTAP[1] - 0.02)
                    continue
                rails = ["VDD_LOW", "VDD"] if net == "VDD" else [net]
                for name in rails:
                    y, rail_width = RAILS[name]
                    x0, x1 = (x - 0.3, 0.0) if side < 0 else (width, x + 0.3)
                    dev.rail(cell, 2, x0, base + y - rail_width / 2, x1, base + y + rail_width / 2)
                    dev.via_stack(cell, x, base + y, 2, 3, pad=(trunk_width, max(rail_width, 0.4)))
            if side < 0:
                dev.label(cell, metal, net, x, height / 2)
    return cell
