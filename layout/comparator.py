from dataclasses import dataclass, replace

from layout import devices as dev

ISLAND_GAP = 0.6
TAP_HEIGHT = 0.6
RAIL_WIDTH = 0.3
RAIL_PITCH = 0.6
BUS_WIDTH = 0.4
BUS_PITCH = 1.0
BUS_MARGIN = 1.0

PAIRS = {"INP": "INN", "drain_p": "drain_n", "arm_p": "arm_n", "set_p": "set_n",
         "stack_p": "stack_n", "hold_p": "hold_n", "core_p": "core_n"}
PAIRS.update({n: p for p, n in PAIRS.items()})
SUPPLIES = {"VSS", "VSTIM", "VDD"}

# bus columns from the cell's edge outwards; the n side mirrors the p side
LEFT = ["VSS", "VSTIM", "CLK", "drain_p", "arm_p", "set_p", "hold_p", "core_p"]
RIGHT = [PAIRS.get(net, net) for net in LEFT] + ["VDD"]

PORTS = ["INP", "INN", "CLK", "CLKB", "OUT", "VDD", "VSTIM", "VSS"]
LABELLED = ["hold_p", "hold_n", "core_p", "core_n"]


@dataclass
class Island:
    kind: str
    width: float
    length: float
    gates: list
    nets: list
    matched: bool = False


def swap(net):
    return PAIRS.get(net, net)


def mirrored(island, width=None):
    """The island's twin on the other side of the centre line. A matched island keeps its nets,
    so that the two halves of a pair sit in ABBA order; any other island takes the nets of the
    other half."""
    name = (lambda net: net) if island.matched else swap
    return replace(island, width=width or island.width, gates=[name(n) for n in island.gates[::-1]],
                   nets=[name(n) for n in island.nets[::-1]])


def dummy(kind, width, length):
    supply = "VSTIM" if kind == "hvp" else "VSS"
    return Island(kind, width, length, [supply], [supply, supply])


def symmetric(left, centre=(), widths=None):
    """Left half from the outer end inwards, the centre islands, and the mirrored right half;
    widths gives the right twins whose width differs, by index in left."""
    widths = widths or {}
    right = [mirrored(island, widths.get(i)) for i, island in enumerate(left)]
    return list(left) + list(centre) + right[::-1]


def island_length(island):
    return dev.row_length(len(island.gates), island.length)


def packed(lengths, start):
    """Left ends of islands of these lengths packed ISLAND_GAP apart from start, or about x = 0
    when start is None."""
    total = sum(lengths) + ISLAND_GAP * (len(lengths) - 1)
    x = -total / 2 if start is None else start
    places = []
    for length in lengths:
        places.append(x)
        x += length + ISLAND_GAP
    return places


class Comparator:
    def __init__(self, cell):
        self.cell = cell
        self.rails = []      # (net, x0, x1, y)
        self.taps = []       # (net, box)
        self.y = 0.0
        self.extent = [0.0, 0.0]

    def rail(self, net, x0, x1, y):
        dev.rail(self.cell, 2, x0, y - RAIL_WIDTH / 2, x1, y + RAIL_WIDTH / 2)
        self.rails.append((net, x0, x1, y))

    def row(self, islands, diffusion_tracks, gate_tracks, taps=None, places=None):
        """One row of islands packed about x = 0 (or starting at places), on a tap strip with a
        channel of diffusion rails between them and a channel of gate rails above. taps lists
        (net, x0, x1) strips, by default one substrate tap under the whole row; straps of a
        supply reach its tap."""
        cell = self.cell
        lengths = [island_length(island) for island in islands]
        if places is None:
            places = packed(lengths, None)
        x0, x1 = places[0], places[-1] + lengths[-1]
        self.extent = [min(self.extent[0], x0 - 0.5), max(self.extent[1], x1 + 0.5)]

        # taps
        tap_y = self.y
        tap_boxes = {}
        for net, tx0, tx1 in taps or [("VSS", None, None)]:
            tx0 = x0 - 0.5 if tx0 is None else tx0
            tx1 = x1 + 0.5 if tx1 is None else tx1
            box = dev.tap_strip(cell, "n" if net != "VSS" else "p", tx0, tap_y, tx1 - tx0, TAP_HEIGHT)
            tap_boxes[net] = box
            self.taps.append((net, box))

        # diffusion channel and devices
        base = tap_y + TAP_HEIGHT + 0.6
        track = self.tracks(diffusion_tracks, base)
        y = base + (len(diffusion_tracks) - 1) * RAIL_PITCH + 0.6
        rows = []
        for island, place in zip(islands, places):
            rows.append(dev.finger_row(cell, island.kind, place, y, island.width, island.length,
                                       island.gates, island.nets, extend=set()))

        # one pSD over neighbouring pmos islands, since their own ones would leave notches
        pmos = [row for row in rows if dev.KINDS[row.kind]["p"]]
        if pmos:
            thick = dev.KINDS[pmos[0].kind]["thick"]
            top = max(row.activ[3] for row in pmos) + dev.GATE_CONT_LOW + dev.CONT_SIZE + 0.17
            dev.rect(cell, dev.PSD, pmos[0].activ[0] - 0.18, y - (0.4 if thick else 0.3),
                     pmos[-1].activ[2] + 0.18, top)
        for row in rows:
            for sx, net in row.diffusions:
                if net in tap_boxes:
                    dev.rect(cell, dev.METAL[1], sx - dev.STRAP_WIDTH / 2, tap_boxes[net][3],
                             sx + dev.STRAP_WIDTH / 2, y)
                elif net in track:
                    # both nets of a pair reach the lower of their two rails, so that each strap
                    # crosses its partner's rail once and both carry the same length
                    ry = track[net]
                    low = min(ry, track.get(swap(net), ry))
                    dev.rect(cell, dev.METAL[1], sx - dev.STRAP_WIDTH / 2, low - 0.15,
                             sx + dev.STRAP_WIDTH / 2, y)
                    dev.via_stack(cell, sx, ry, 1, 2, pad=dev.STRAP_PAD)
        self.channel(rows, diffusion_tracks, base, "diffusions", x0, x1)

        # gate channel
        gate_base = max(row.gate_y for row in rows) + 0.6
        gate_track = self.tracks(gate_tracks, gate_base)
        for row in rows:
            for gx, net in row.gates:
                if net in SUPPLIES:
                    continue
                ry = gate_track[net]
                high = max(ry, gate_track.get(swap(net), ry))
                dev.rect(cell, dev.METAL[1], gx - dev.STRAP_WIDTH / 2, row.gate_y,
                         gx + dev.STRAP_WIDTH / 2, high + 0.15)
                dev.via_stack(cell, gx, ry, 1, 2, pad=dev.STRAP_PAD)
        self.channel(rows, gate_tracks, gate_base, "gates", x0, x1)

        top = max(row.outline[3] for row in rows)
        self.y = max(gate_base + (len(gate_tracks) - 1) * RAIL_PITCH + 0.75, top + 0.5)
        return rows, tap_y

    @staticmethod
    def tracks(nets, base):
        """Rail heights of a channel by net. A supply may be listed more than once, as shields
        either side of a pair, so that both nets of the pair have the same neighbours."""
        return {net: base + k * RAIL_PITCH for k, net in enumerate(nets)}

    def channel(self, rows, nets, base, attribute, x0, x1):
        """Rails of one channel: pairs, ports and shields span the whole row, so that both
        halves of a pair carry the same length, and any other net spans its own connections."""
        for k, net in enumerate(nets):
            ry = base + k * RAIL_PITCH
            xs = [x for row in rows for x, n in getattr(row, attribute) if n == net]
            if net in PAIRS or net in PORTS or net in SUPPLIES:
                self.rail(net, x0, x1, ry)
            else:
                self.rail(net, min(xs) - 0.2, max(xs) + 0.2, ry)

    def buses(self):
        """One M3 bus a net on each side where it has a column, joined to every rail of the net
        by an M2 extension and to every tap of a supply by an M1 one."""
        left = self.extent[0] - BUS_MARGIN
        right = self.extent[1] + BUS_MARGIN
        columns = [(net, left - i * BUS_PITCH, -1) for i, net in enumerate(LEFT)]
        columns += [(net, right + i * BUS_PITCH, 1) for i, net in enumerate(RIGHT)]
        for net, bx, side in columns:
            ys = []
            for n, x0, x1, y in self.rails:
                if n != net:
                    continue
                end = x0 if side < 0 else x1
                dev.rail(self.cell, 2, bx - 0.2 * side, y - RAIL_WIDTH / 2, end, y + RAIL_WIDTH / 2)
                dev.via_stack(self.cell, bx, y, 2, 3)
                ys.append(y)
            for n, (tx0, ty0, tx1, ty1) in self.taps:
                # a tap beside another on the same line reaches only the bus on its own side
                beside = [box for other, box in self.taps if box[1] == ty0 and other != n
                          and (box[2] <= tx0 if side < 0 else box[0] >= tx1)]
                if n != net or beside:
                    continue
                end = tx0 if side < 0 else tx1
                dev.rail(self.cell, 1, bx - 0.2 * side, ty0, end, ty1)
                dev.via_stack(self.cell, bx, (ty0 + ty1) / 2, 1, 3)
                ys.append((ty0 + ty1) / 2)
            if len(ys) < 2 and net not in PORTS:
                raise ValueError(f"bus {net} joins {len(ys)} rails")
            dev.rail(self.cell, 3, bx - BUS_WIDTH / 2, min(ys) - 0.2, bx + BUS_WIDTH / 2, max(ys) + 0.2)
            if net in PORTS or net in LABELLED:
                dev.label(self.cell, 3, net, bx, min(ys))

        # ports and probed nets that stay in one channel are labelled on their rail
        for net in PORTS + LABELLED:
            if net in LEFT or net in RIGHT:
                continue
            for n, x0, x1, y in self.rails:
                if n == net:
                    dev.label(self.cell, 2, net, (x0 + x1) / 2, y)
                    break
        return left - len(LEFT) * BUS_PITCH


def comparator(lib):
    """Draw the comparator into lib as cell comparator and return the cell."""
    cell = lib.new_cell("comparator")
    block = Comparator(cell)

    # Every matched group has dummies on both sides, so that each node of a pair has the
    # same neighbours; without them arm_p lay beside drain_n at both ends of the nmos latch
    # pair and the trip point moved by several mV.

    # input pair and the clock dummies that balance its kick, ABBA about the tail
    block.row(symmetric([dummy("hvn", 1.0, 1.0),
                         Island("hvn", 1.0, 1.0, ["INP", "INN"], ["CLK", "CLK", "CLK"], True),
                         dummy("hvn", 2.0, 1.0),
                         Island("hvn", 2.0, 1.0, ["INP", "INN"], ["drain_p", "tail", "drain_n"], True)],
                        [Island("hvn", 2.0, 0.45, ["CLK", "CLK"], ["VSS", "tail", "VSS"])]),
              ["tail", "CLK", "drain_p", "drain_n", "CLK"], ["VSS", "INP", "INN", "VSS", "CLK"])

    # nmos latch pair in ABBA, arm buffers, sr latch and down-shifter pull-downs
    block.row(symmetric([Island("hvn", 0.3, 0.45, ["hold_p"], ["VSS", "core_n"]),
                         Island("hvn", 0.5, 0.45, ["hold_n"], ["VSS", "hold_p"]),
                         Island("hvn", 0.5, 0.45, ["set_n"], ["hold_p", "VSS"]),
                         Island("hvn", 1.0, 0.45, ["arm_p"], ["VSS", "set_p"]),
                         dummy("hvn", 1.0, 0.45),
                         Island("hvn", 1.0, 0.45, ["arm_n"], ["drain_p", "arm_p"], True),
                         Island("hvn", 1.0, 0.45, ["arm_p"], ["arm_n", "drain_n"], True)],
                        [dummy("hvn", 1.0, 0.45)], widths={1: 0.6}),
              ["VSS", "core_p", "core_n", "VSS", "hold_p", "hold_n", "VSS", "set_p", "set_n", "VSS",
               "drain_p", "drain_n", "VSS", "arm_p", "arm_n", "VSS"],
              ["VSS", "arm_p", "arm_n", "VSS", "set_p", "set_n", "VSS", "hold_p", "hold_n", "VSS"])

    # pmos latch pair and both reset pairs, ABBA about the centre, with the sr latch stacks
    block.y += 1.0
    rows, tap_y = block.row(
        symmetric([Island("hvp", 1.0, 0.4, ["set_n", "hold_n"], ["VSTIM", "stack_p", "hold_p"]),
                   Island("hvp", 0.3, 0.4, ["arm_p"], ["VSTIM", "set_p"]),
                   dummy("hvp", 0.5, 0.4),
                   Island("hvp", 0.5, 0.4, ["CLK", "CLK"], ["drain_p", "VSTIM", "drain_n"], True),
                   dummy("hvp", 0.5, 0.4),
                   Island("hvp", 0.5, 0.4, ["CLK", "CLK"], ["arm_p", "VSTIM", "arm_n"], True),
                   dummy("hvp", 1.0, 0.4),
                   Island("hvp", 1.0, 0.4, ["arm_n", "arm_p"], ["arm_p", "VSTIM", "arm_n"], True)],
                  [dummy("hvp", 1.0, 0.4)]),
        ["VSTIM", "hold_p", "hold_n", "VSTIM", "set_p", "set_n", "VSTIM", "drain_p", "drain_n",
         "VSTIM", "arm_p", "arm_n", "VSTIM"],
        ["VSTIM", "arm_p", "arm_n", "VSTIM", "CLK", "VSTIM", "set_p", "set_n", "VSTIM", "hold_p",
         "hold_n", "VSTIM"],
        taps=[("VSTIM", None, None)])
    x0 = min(row.outline[0] for row in rows)
    x1 = max(row.outline[2] for row in rows)
    top = max(row.outline[3] for row in rows)
    dev.rect(cell, dev.NWELL, min(x0, rows[0].activ[0] - 0.8), tap_y - 0.3,
             max(x1, rows[-1].activ[2] + 0.8), top)
    block.y += 1.0

    # down-shifter latch and output, nmos left and pmos right in the vdd well
    nmos = [Island("lvn", 0.3, 0.13, ["core_n"], ["core_p", "VSS"]),
            Island("lvn", 0.36, 0.13, ["core_p"], ["VSS", "core_n"]),
            Island("lvn", 0.74, 0.13, ["core_n"], ["VSS", "OUT"])]
    pmos = [Island("lvp", 1.12, 0.13, ["core_n"], ["OUT", "VDD"]),
            Island("lvp", 0.3, 0.13, ["core_n"], ["core_p", "VDD"]),
            Island("lvp", 0.3, 0.13, ["core_p"], ["VDD", "core_n"])]
    split = 3.0
    nmos_lengths = [island_length(i) for i in nmos]
    pmos_lengths = [island_length(i) for i in pmos]
    total = sum(nmos_lengths + pmos_lengths) + ISLAND_GAP * (len(nmos) + len(pmos) - 2) + split
    places = packed(nmos_lengths, -total / 2)
    nmos_end = places[-1] + nmos_lengths[-1]
    places += packed(pmos_lengths, nmos_end + split)
    pmos_start, pmos_end = places[len(nmos)], places[-1] + pmos_lengths[-1]
    rows, tap_y = block.row(nmos + pmos, ["VSS", "core_p", "core_n", "VSS", "OUT"],
                            ["core_p", "core_n"],
                            taps=[("VSS", places[0] - 0.5, nmos_end + 0.5),
                                  ("VDD", pmos_start - 0.2, pmos_end + 0.2)],
                            places=places)
    top = max(row.outline[3] for row in rows[len(nmos):])
    dev.rect(cell, dev.NWELL, pmos_start - 0.5, tap_y - 0.3, pmos_end + 0.5, top)

    edge = block.buses()
    # no device uses the inverted strobe, so its port is a labelled stub
    dev.rect(cell, dev.METAL[3], edge - 0.4, 0.0, edge, 0.4)
    dev.label(cell, 3, "CLKB", edge - 0.2, 0.2)
    return cell
