from layout import devices as dev

NMOS_FINGER = 5.0
PMOS_FINGER = 8.5
ROW_GAP = 3.0
TAP_HEIGHT = 0.6
TAP_DROP = 1.6
TRACK_WIDTH = 0.8
TRACKS = {"A": 1.25, "B": 3.75}


def tg(lib):
    """Draw the electrode switch into lib as cell tg and return the cell.

    B sits on the inner diffusions of both rows, shared by two fingers each, so the node that
    the channel puts on the electrode carries the smaller junction."""
    cell = lib.new_cell("tg")

    # hv nmos, 4 fingers, and hv pmos, 8 fingers, on one baseline
    nmos = dev.finger_row(cell, "hvn", 0.0, 0.0, NMOS_FINGER, 0.45, ["EN"] * 4, ["A", "B"] * 2 + ["A"])
    px = nmos.outline[2] + ROW_GAP + 0.62
    pmos = dev.finger_row(cell, "hvp", px, 0.0, PMOS_FINGER, 0.4, ["ENB"] * 8, ["A", "B"] * 4 + ["A"])

    # channel tracks on metal 2 across both rows
    x0 = nmos.diffusions[0][0] - 0.4
    x1 = pmos.diffusions[-1][0] + 0.4
    for net, y in TRACKS.items():
        for sx, strap in nmos.diffusions + pmos.diffusions:
            if strap == net:
                dev.via_stack(cell, sx, y, 1, 2, rows=2, pad=(dev.STRAP_WIDTH, 0.78))
        dev.rail(cell, 2, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        dev.label(cell, 2, net, x0 + 0.2, y)

    # substrate tap under the nmos, n-well tap under the pmos joined to its well
    ptap = dev.tap_strip(cell, "p", nmos.activ[0], -TAP_DROP, nmos.activ[2] - nmos.activ[0], TAP_HEIGHT)
    ntap = dev.tap_strip(cell, "n", pmos.activ[0], -TAP_DROP, pmos.activ[2] - pmos.activ[0], TAP_HEIGHT)
    well = pmos.outline
    dev.rect(cell, dev.NWELL, well[0], ntap[1] - 0.26, well[2], well[1] + 0.1)
    dev.label(cell, 1, "VSS", (ptap[0] + ptap[2]) / 2, (ptap[1] + ptap[3]) / 2)
    dev.label(cell, 1, "VSTIM", (ntap[0] + ntap[2]) / 2, (ntap[1] + ntap[3]) / 2)

    # gates
    dev.label(cell, 1, "EN", nmos.gates[0][0], nmos.gate_y)
    dev.label(cell, 1, "ENB", pmos.gates[0][0], pmos.gate_y)
    return cell
