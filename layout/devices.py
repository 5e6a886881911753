from dataclasses import dataclass, field

import gdstk

GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
THICKGATEOX = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TEXT_TYPE = 25

# finger row rules (um)
CONT_SIZE = 0.16
CONT_PITCH = 0.36
CONT_ACTIV = 0.07
CONT_GATE = 0.11
END_DIFF = CONT_ACTIV + CONT_SIZE + CONT_GATE
POLY_ENDCAP = 0.18
STRAP_WIDTH = 0.21
GATE_CONT_LOW = 0.23
GATE_PAD = 0.30
GATE_METAL = 0.26
VIA_SIZE = 0.19
VIA_PAD = 0.40

KINDS = {
    "lvn": dict(p=False, thick=False),
    "lvp": dict(p=True, thick=False),
    "hvn": dict(p=False, thick=True),
    "hvp": dict(p=True, thick=True),
}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    """Draw one rectangle on layer (a (layer, datatype) pair), corners snapped to the 5 nm grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def rail(cell, metal, x0, y0, x1, y1):
    """Draw a straight metal rail on metal level 1 to 5 between two corners."""
    return rect(cell, METAL[metal], x0, y0, x1, y1)


def label(cell, metal, text, x, y):
    """Put a text label on metal level `metal` (datatype 25) at x, y; the point must lie on that metal."""
    layer, _ = METAL[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=TEXT_TYPE))


def via_stack(cell, x, y, bottom, top, columns=1, rows=1, pad=None):
    """Draw vias from metal `bottom` up to metal `top` centred at x, y, with columns x rows cuts
    at each level and a landing pad on every metal from bottom to top. pad is the pad's
    (width, height), by default 0.4 um around a single cut; (0.21, 0.3) fits a diffusion strap
    and (0.29, 0.26) a gate strip."""
    pitch = VIA_SIZE + 0.29
    span_x = (columns - 1) * pitch
    span_y = (rows - 1) * pitch
    if pad is None:
        pad = (max(VIA_PAD, span_x + VIA_SIZE + 0.1), max(VIA_PAD, span_y + VIA_SIZE + 0.1))
    half_x, half_y = pad[0] / 2, pad[1] / 2
    for level in range(bottom, top + 1):
        rect(cell, METAL[level], x - half_x, y - half_y, x + half_x, y + half_y)
    for level in range(bottom, top):
        for i in range(columns):
            for j in range(rows):
                cx = x - span_x / 2 + i * pitch
                cy = y - span_y / 2 + j * pitch
                rect(cell, VIA[level], cx - VIA_SIZE / 2, cy - VIA_SIZE / 2,
                     cx + VIA_SIZE / 2, cy + VIA_SIZE / 2)
    return (x - half_x, y - half_y, x + half_x, y + half_y)


STRAP_PAD = (0.21, 0.30)
GATE_PAD_METAL = (0.29, 0.26)


def contact_centres(low, high):
    """Centres of 0.16 um contacts filling low..high at a 0.36 um pitch."""
    count = max(1, int((high - low - CONT_SIZE) / CONT_PITCH + 1e-6) + 1)
    start = (low + high) / 2 - (count - 1) * CONT_PITCH / 2
    return [start + i * CONT_PITCH for i in range(count)]


def contact_column(cell, x, y0, y1):
    """Draw a column of contacts centred on x, filling y0..y1."""
    for cy in contact_centres(y0, y1):
        rect(cell, CONT, x - CONT_SIZE / 2, cy - CONT_SIZE / 2, x + CONT_SIZE / 2, cy + CONT_SIZE / 2)


def contact_row(cell, y, x0, x1):
    """Draw a row of contacts centred on y, filling x0..x1."""
    for cx in contact_centres(x0, x1):
        rect(cell, CONT, cx - CONT_SIZE / 2, y - CONT_SIZE / 2, cx + CONT_SIZE / 2, y + CONT_SIZE / 2)


@dataclass
class Row:
    kind: str
    activ: tuple
    outline: tuple
    gates: list = field(default_factory=list)
    diffusions: list = field(default_factory=list)
    gate_y: float = 0.0
    strap: tuple = (0.0, 0.0)

    def tracks(self, count, margin=0.4):
        """Return `count` evenly spaced y positions over the Activ for metal 2 rails."""
        y0 = self.activ[1] + margin
        y1 = self.activ[3] - margin
        if count == 1:
            return [(y0 + y1) / 2]
        return [y0 + i * (y1 - y0) / (count - 1) for i in range(count)]


def row_length(count, length):
    """Length of the Activ of a finger row with `count` gates of length `length`."""
    return 2 * END_DIFF + count * length + (count - 1) * (2 * CONT_GATE + CONT_SIZE)


def finger_row(cell, kind, x, y, width, length, gate_nets, diffusion_nets, strap_ext=0.0, extend=None,
               flip=False):
    """Draw one row of gate fingers on a shared Activ, lower left corner at x, y.

    kind is lvn, lvp, hvn or hvp. width is the finger width and length the gate length (um).
    gate_nets has one net per finger and diffusion_nets one more, from left to right.
    Every gate gets a poly contact above the Activ, and runs of neighbouring gates on one net
    share a metal 1 strip there (at Row.gate_y). Every diffusion gets a contact column under a
    0.21 um metal 1 strap over the Activ (Row.strap). Straps of the nets in `extend` (all nets
    if it is None) reach strap_ext lower, for example into a tap strip below. An end strap on
    the same net as the gates next to it is tied to their strip (a dummy, or a diode).
    PMOS rows get pSD and their own n-well, thick kinds the thick-oxide marker.
    flip mirrors the row about the Activ's centre line, so gates and gate strips lie below and
    strap extensions reach up. Returns a Row with gates as (x, net) and diffusions as (x, net),
    x being the centre.
    """
    if len(diffusion_nets) != len(gate_nets) + 1:
        raise ValueError("a row needs one diffusion net more than gate nets")
    spec = KINDS[kind]
    count = len(gate_nets)
    pitch = length + 2 * CONT_GATE + CONT_SIZE
    x1 = x + row_length(count, length)
    top = y + width

    def mirror(value):
        return y + top - value if flip else value

    def box(layer, xa, ya, xb, yb):
        return rect(cell, layer, xa, mirror(ya), xb, mirror(yb))

    box(ACTIV, x, y, x1, top)
    gate_y = top + GATE_CONT_LOW + CONT_SIZE / 2
    row = Row(kind=kind, activ=(snap(x), snap(y), snap(x1), snap(top)), outline=None)
    row.gate_y = snap(mirror(gate_y))
    row.strap = tuple(sorted((snap(mirror(y - strap_ext)), snap(mirror(top)))))

    # diffusion contacts and straps
    for i, net in enumerate(diffusion_nets):
        cx = x + CONT_ACTIV + CONT_SIZE / 2 + i * pitch
        contact_column(cell, cx, y + CONT_ACTIV, top - CONT_ACTIV)
        low = y - strap_ext if extend is None or net in extend else y
        box(METAL[1], cx - STRAP_WIDTH / 2, low, cx + STRAP_WIDTH / 2, top)
        row.diffusions.append((snap(cx), net))

    # gates with their poly contacts
    for i, net in enumerate(gate_nets):
        gx = x + END_DIFF + i * pitch
        gc = gx + length / 2
        box(GATPOLY, gx, y - POLY_ENDCAP, gx + length, top + GATE_CONT_LOW - 0.07)
        box(GATPOLY, min(gx, gc - GATE_PAD / 2), top + GATE_CONT_LOW - 0.07,
            max(gx + length, gc + GATE_PAD / 2), top + GATE_CONT_LOW + CONT_SIZE + 0.07)
        box(CONT, gc - CONT_SIZE / 2, gate_y - CONT_SIZE / 2, gc + CONT_SIZE / 2, gate_y + CONT_SIZE / 2)
        row.gates.append((snap(gc), net))

    # gate metal, one strip per run of one net
    start = 0
    for i in range(1, count + 1):
        if i == count or gate_nets[i] != gate_nets[start]:
            xa = row.gates[start][0] - 0.2
            xb = row.gates[i - 1][0] + 0.2
            edges = [e for e, at_end in ((0, start == 0), (count, i == count)) if at_end]
            for edge in edges:
                if diffusion_nets[edge] == gate_nets[start]:
                    sx = row.diffusions[edge][0]
                    box(METAL[1], sx - STRAP_WIDTH / 2, top, sx + STRAP_WIDTH / 2, gate_y)
                    xa, xb = min(xa, sx - STRAP_WIDTH / 2), max(xb, sx + STRAP_WIDTH / 2)
            box(METAL[1], xa, gate_y - GATE_METAL / 2, xb, gate_y + GATE_METAL / 2)
            start = i

    # implants, wells and oxide
    gate_top = top + GATE_CONT_LOW + CONT_SIZE + 0.07
    outline = [x, y - POLY_ENDCAP, x1, gate_top]
    if spec["p"]:
        box(PSD, x - 0.18, y - (0.4 if spec["thick"] else 0.3), x1 + 0.18, gate_top + 0.1)
        grow = 0.62 if spec["thick"] else 0.31
        well = (x - grow, y - grow, x1 + grow, max(top + grow, gate_top + 0.1))
        box(NWELL, *well)
        outline = [min(outline[0], well[0]), min(outline[1], well[1]),
                   max(outline[2], well[2]), max(outline[3], well[3])]
    if spec["thick"]:
        side = 0.62 if spec["p"] else 0.27
        tgo = (x - max(side, 0.34), min(y - side, y - POLY_ENDCAP - 0.34),
               x1 + max(side, 0.34), max(top + side, gate_top + 0.34))
        box(THICKGATEOX, *tgo)
        outline = [min(outline[0], tgo[0]), min(outline[1], tgo[1]),
                   max(outline[2], tgo[2]), max(outline[3], tgo[3])]
    low, high = sorted((mirror(outline[1]), mirror(outline[3])))
    row.outline = (snap(outline[0]), snap(low), snap(outline[2]), snap(high))
    return row


def tap_strip(cell, kind, x, y, length, height=0.6):
    """Draw a tap strip with its lower left Activ corner at x, y and a metal 1 cover.

    kind "p" ties the substrate (pSD and the substrate marker), kind "n" an n-well (the strip
    gets its own n-well 0.24 um around the Activ, which should overlap the devices' well).
    Keep taps 0.27 um or more outside the thick-oxide marker (TGO.b); Magic's extraction
    reads a tap under the marker as another layer, and only taps outside it were tried.
    Returns the metal 1 rectangle (x0, y0, x1, y1).
    """
    x1 = x + length
    top = y + height
    rect(cell, ACTIV, x, y, x1, top)
    if kind == "p":
        rect(cell, PSD, x - 0.03, y - 0.03, x1 + 0.03, top + 0.03)
        rect(cell, SUBSTRATE, x, y, x1, top)
    elif kind == "n":
        # no nBuLay as in the kit's ntap1, whose NBL spacing rules would then apply
        rect(cell, NWELL, x - 0.24, y - 0.24, x1 + 0.24, top + 0.24)
    else:
        raise ValueError(f"tap kind {kind!r} is neither p nor n")
    rows = max(1, int((height - 2 * CONT_ACTIV - CONT_SIZE) / CONT_PITCH + 1e-6) + 1)
    span = (rows - 1) * CONT_PITCH
    for j in range(rows):
        contact_row(cell, (y + top) / 2 - span / 2 + j * CONT_PITCH, x + CONT_ACTIV, x1 - CONT_ACTIV)
    return rect(cell, METAL[1], x, y + 0.02, x1, top - 0.02)
