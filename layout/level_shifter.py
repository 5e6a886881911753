from layout import devices as dev

WIDTH = 10.0
CENTRE = WIDTH / 2
TAP_HEIGHT = 0.6
RISER = 0.28
TRACK = 0.3
HV_LENGTH = 0.45
PULL_UP_LENGTH = 1.0
KEEPER_LENGTH = 2.0
LV_LENGTH = 0.13
LATCH_X = 1.1          # left end of XMNA; the pull-down pair sits mirrored about CENTRE
INPUT_X = 0.6          # IN riser, and INB mirrored
DRAIN_PAD = (0.21, 0.7)

# heights of the stack, bottom to top (um)
VDD_TAP = 0.24
LV_PMOS = 1.44
LV_NMOS = 4.6
VSS_TAP = 6.1
HV_NMOS_TOP = 12.0
OUTB_TRACK = HV_NMOS_TOP + 0.87
OUT_TRACK = OUTB_TRACK + 0.6
HV_PMOS = OUT_TRACK + 0.92
VSTIM_TAP = HV_PMOS + 1.0 + 0.62 + 0.28

PORTS = ["IN", "OUT", "OUTB", "VDD", "VSTIM", "VSS"]


def mirror(x):
    return 2 * CENTRE - x


def riser(cell, metal, x, y0, y1):
    dev.rail(cell, metal, x - RISER / 2, min(y0, y1), x + RISER / 2, max(y0, y1))


def rail(cell, net, y):
    """A supply rail over a tap strip, on metal 1 and 2 from edge to edge, so that cells in a row
    join their rails by abutment."""
    kind = "p" if net == "VSS" else "n"
    inset = 0.24
    dev.tap_strip(cell, kind, inset, y, WIDTH - 2 * inset, TAP_HEIGHT)
    for metal in (1, 2):
        dev.rail(cell, metal, 0.0, y + 0.02, WIDTH, y + TAP_HEIGHT - 0.02)
    middle = y + TAP_HEIGHT / 2
    x = 0.8
    while x < WIDTH - 0.5:
        dev.via_stack(cell, x, middle, 1, 2, pad=(0.4, 0.4))
        x += 1.2
    dev.label(cell, 2, net, CENTRE, middle)
    return middle


def inverter(cell):
    """The LV inverter on VDD: PMOS above the VDD tap, NMOS flipped under the VSS tap, the two
    gate strips joined by one metal 1 block that carries IN out to the left."""
    x = CENTRE - dev.row_length(1, LV_LENGTH) / 2
    pmos = dev.finger_row(cell, "lvp", x, LV_PMOS, 2.0, LV_LENGTH, ["IN"], ["VDD", "INB"],
                          strap_ext=LV_PMOS - VDD_TAP - TAP_HEIGHT / 2, extend={"VDD"})
    nmos = dev.finger_row(cell, "lvn", x, LV_NMOS, 1.0, LV_LENGTH, ["IN"], ["VSS", "INB"],
                          strap_ext=VSS_TAP + TAP_HEIGHT / 2 - LV_NMOS - 1.0, extend={"VSS"},
                          flip=True)

    # gate block and IN
    gate_x = pmos.gates[0][0]
    low = pmos.activ[3] + 0.18
    high = nmos.activ[1] - 0.18
    dev.rect(cell, dev.METAL[1], INPUT_X - 0.2, low, gate_x + 0.2, high)
    in_y = (low + high) / 2
    dev.via_stack(cell, INPUT_X, in_y, 1, 3)

    # drains joined on metal 2, INB out to the right
    drain_x = pmos.diffusions[1][0]
    p_y = (pmos.activ[1] + pmos.activ[3]) / 2
    n_y = (nmos.activ[1] + nmos.activ[3]) / 2
    dev.via_stack(cell, drain_x, p_y, 1, 2, pad=dev.STRAP_PAD)
    dev.via_stack(cell, drain_x, n_y, 1, 2, pad=dev.STRAP_PAD)
    dev.rail(cell, 2, drain_x - 0.1, p_y - 0.15, drain_x + 0.1, n_y + 0.15)
    dev.rail(cell, 2, drain_x - 0.1, n_y - TRACK / 2, mirror(INPUT_X), n_y + TRACK / 2)
    dev.via_stack(cell, mirror(INPUT_X), n_y, 2, 3)

    # n-well of the inverter, on VDD, across the cell
    dev.rect(cell, dev.NWELL, 0.0, 0.0, WIDTH, pmos.outline[3])
    return in_y, n_y


def pull_down(cell, x, width, gate, drain):
    """One pull-down of the latch: two fingers with the drain shared between them, the Activ's
    top at HV_NMOS_TOP."""
    y = HV_NMOS_TOP - width
    return dev.finger_row(cell, "hvn", x, y, width, HV_LENGTH, [gate, gate], ["VSS", drain, "VSS"],
                          strap_ext=y - VSS_TAP - TAP_HEIGHT / 2, extend={"VSS"})


def level_shifter(lib):
    """Draw the VDD-to-VSTIM level shifter into lib as cell level_shifter and return the cell."""
    cell = lib.new_cell("level_shifter")

    # rails
    rail(cell, "VDD", VDD_TAP)
    rail(cell, "VSS", VSS_TAP)
    rail(cell, "VSTIM", VSTIM_TAP)

    in_y, inb_y = inverter(cell)

    # pull-downs, mirrored, and the keeper between them
    pull_a = pull_down(cell, LATCH_X, 4.5, "IN", "OUTB")
    pull_b = pull_down(cell, mirror(pull_a.activ[2]), 2.25, "INB", "OUT")
    keeper_x = CENTRE - dev.row_length(1, KEEPER_LENGTH) / 2
    keeper_y = HV_NMOS_TOP - 0.3
    keeper = dev.finger_row(cell, "hvn", keeper_x, keeper_y, 0.3, KEEPER_LENGTH, ["OUTB"],
                            ["VSS", "OUT"], strap_ext=keeper_y - VSS_TAP - TAP_HEIGHT / 2,
                            extend={"VSS"})

    # pull-ups, mirrored, drains outward under the pull-down drains
    drain_a = pull_a.diffusions[1][0]
    up_x = drain_a - dev.CONT_ACTIV - dev.CONT_SIZE / 2
    up_ext = VSTIM_TAP + TAP_HEIGHT / 2 - HV_PMOS
    pull_up_2 = dev.finger_row(cell, "hvp", up_x, HV_PMOS, 1.0, PULL_UP_LENGTH, ["OUT"],
                               ["OUTB", "VSTIM"], strap_ext=up_ext - 1.0, extend={"VSTIM"},
                               flip=True)
    pull_up_1 = dev.finger_row(cell, "hvp", mirror(pull_up_2.activ[2]), HV_PMOS, 0.5,
                               PULL_UP_LENGTH, ["OUTB"], ["VSTIM", "OUT"], strap_ext=up_ext - 0.5,
                               extend={"VSTIM"}, flip=True)

    # thick oxide over the whole latch, and the VSTIM n-well from the pull-ups to the tap,
    # both from edge to edge so that they merge with the neighbours' in a row
    dev.rect(cell, dev.THICKGATEOX, 0.0, pull_a.activ[1] - 0.52, WIDTH, pull_up_2.activ[3] + 0.62)
    dev.rect(cell, dev.NWELL, 0.0, HV_PMOS - 0.62, WIDTH, VSTIM_TAP + TAP_HEIGHT + 0.24)

    # inputs to the pull-down gates
    gate_y = pull_a.gate_y
    dev.rect(cell, dev.METAL[1], INPUT_X - 0.2, gate_y - dev.GATE_METAL / 2,
             pull_a.gates[0][0], gate_y + dev.GATE_METAL / 2)
    dev.rect(cell, dev.METAL[1], pull_b.gates[-1][0], gate_y - dev.GATE_METAL / 2,
             mirror(INPUT_X) + 0.2, gate_y + dev.GATE_METAL / 2)
    dev.via_stack(cell, INPUT_X, gate_y, 1, 3)
    dev.via_stack(cell, mirror(INPUT_X), gate_y, 1, 3)
    riser(cell, 3, INPUT_X, in_y, gate_y)
    riser(cell, 3, mirror(INPUT_X), inb_y, gate_y)

    # OUTB and OUT columns, each from its pull-down drain to its pull-up drain
    down_y = HV_NMOS_TOP - 0.5
    up_y = HV_PMOS + 0.25
    columns = {"OUTB": drain_a, "OUT": mirror(drain_a)}
    for net, x in columns.items():
        dev.via_stack(cell, x, down_y, 1, 3, pad=DRAIN_PAD)
        dev.via_stack(cell, x, up_y, 1, 3, pad=DRAIN_PAD)
        riser(cell, 3, x, down_y, up_y)
        dev.label(cell, 3, net, x, (down_y + up_y) / 2)

    # cross-coupled gates: each track runs from its own column to the far pull-up's gate
    tracks = {"OUTB": (OUTB_TRACK, pull_up_1.gates[0][0]), "OUT": (OUT_TRACK, pull_up_2.gates[0][0])}
    for net, (y, gate_x) in tracks.items():
        x = columns[net]
        dev.rail(cell, 2, min(x, gate_x) - 0.2, y - TRACK / 2, max(x, gate_x) + 0.2, y + TRACK / 2)
        dev.via_stack(cell, x, y, 2, 3)
        dev.via_stack(cell, gate_x, y, 2, 3)
        dev.via_stack(cell, gate_x, pull_up_1.gate_y, 1, 3)
        riser(cell, 3, gate_x, y, pull_up_1.gate_y)

    # keeper: gate up to the OUTB track, drain over it to the OUT track
    keeper_gate = keeper.gates[0][0]
    dev.via_stack(cell, keeper_gate, keeper.gate_y, 1, 2)
    dev.rail(cell, 2, keeper_gate - 0.15, keeper.gate_y, keeper_gate + 0.15, OUTB_TRACK)
    keeper_drain = keeper.diffusions[1][0]
    keeper_mid = (keeper.activ[1] + keeper.activ[3]) / 2
    dev.via_stack(cell, keeper_drain, keeper_mid, 1, 3)
    riser(cell, 3, keeper_drain, keeper_mid, OUT_TRACK)
    dev.via_stack(cell, keeper_drain, OUT_TRACK, 2, 3)

    dev.label(cell, 3, "IN", INPUT_X, (in_y + gate_y) / 2)
    return cell
