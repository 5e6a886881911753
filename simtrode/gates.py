"""The logic's synthesised gate netlist as a SPICE subcircuit of the kit's standard cells.

    python -m simtrode.gates NETLIST.v CELLS.spice OUT.spice

reads the structural Verilog that the flow's synthesis writes (one module, kit cell instances
with named pins, assigns between nets), takes each cell's pin order from the kit's cell
netlists, and writes one .subckt whose ports are the module's ports, each bus bit by bit from
bit 0 up, then VDD and VSS. The kit's cell subcircuits are not copied: the deck that includes
the result gets them from the sign-off, as it does the kit buffers.
"""

import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
CONSTANTS = {"1'b0": "VSS", "1'h0": "VSS", "1'b1": "VDD", "1'h1": "VDD"}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\s*\[\s*\d+\s*\])?|\d+'[bh][01]|\[\s*\d+\s*:\s*\d+\s*\]|[(),;.=]")


class GatesError(ValueError):
    pass


def cell_pins(spice_text):
    """Each kit cell's pins in its subcircuit's order."""
    pins = {}
    lines = spice_text.splitlines()
    for number, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            words = line.split()
            following = number + 1
            while following < len(lines) and lines[following].startswith("+"):
                words += lines[following][1:].split()
                following += 1
            pins[words[1]] = words[2:]
    if not pins:
        raise GatesError("no .subckt in the kit's cell netlists")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def statements(text):
    """The module's statements, each as a list of tokens, without their semicolons."""
    body = strip_comments(text)
    found = re.search(r"\bmodule\s+(\\\S+|\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", body, re.S)
    if not found:
        raise GatesError("no module ... endmodule in the netlist")
    if re.search(r"\bmodule\b", body[found.end():]):
        raise GatesError("more than one module in the netlist: flatten it first")
    name, header, rest = found.groups()
    parts, current = [], []
    position = 0
    while position < len(rest):
        if rest[position].isspace():
            position += 1
            continue
        token = TOKEN.match(rest, position)
        if not token:
            raise GatesError(f"cannot read the netlist near: {rest[position:position + 40]!r}")
        word = re.sub(r"\s+", "", token.group()) if not token.group().startswith("\\") else token.group()
        position = token.end()
        if word == ";":
            parts.append(current)
            current = []
        else:
            current.append(word)
    if current:
        raise GatesError(f"statement without its semicolon: {' '.join(current[:8])}")
    return name, [word.strip() for word in header.split(",")], parts


def bits(name, width):
    if width is None:
        return [name]
    return [f"{name}[{index}]" for index in range(min(width), max(width) + 1)]


def read_netlist(text, pins):
    """Ports in order, instances as (cell, name, {pin: net}), and assigned net pairs."""
    module, header, parts = statements(text)
    directions, widths = {}, {}
    instances, assigns = [], []
    for words in parts:
        head = words[0]
        if head in ("input", "output", "inout", "wire"):
            width = None
            rest = words[1:]
            if rest and rest[0].startswith("["):
                high, low = (int(value) for value in re.findall(r"\d+", rest[0]))
                width = (high, low)
                rest = rest[1:]
            names = [word for word in rest if word != ","]
            for port in names:
                if head != "wire":
                    directions[port] = head
                if width is not None:
                    widths[port] = width
        elif head == "assign":
            if len(words) != 4 or words[2] != "=":
                raise GatesError(f"unsupported assign: {' '.join(words)}")
            assigns.append((words[1], words[3]))
        elif head in pins:
            if len(words) < 3 or words[2] != "(" or words[-1] != ")":
                raise GatesError(f"cannot read the instance: {' '.join(words[:6])}")
            connections = {}
            inner = words[3:-1]
            index = 0
            while index < len(inner):
                if inner[index] == ",":
                    index += 1
                    continue
                if inner[index] != "." or inner[index + 2] != "(" or inner[index + 4] != ")":
                    raise GatesError(f"instance {words[1]}: only named pins are read")
                connections[inner[index + 1]] = inner[index + 3]
                index += 5
            instances.append((head, words[1], connections))
        elif head.startswith("sg13g2_"):
            raise GatesError(f"cell {head} is not in the kit's cell netlists")
        else:
            raise GatesError(f"unsupported statement: {' '.join(words[:6])}")
    missing = [port for port in header if port not in directions]
    if missing:
        raise GatesError("ports without a direction: " + ", ".join(missing))
    ports = [bit for port in header for bit in bits(port, widths.get(port))]
    return module, ports, instances, assigns


def spice_name(net):
    name = net[1:] if net.startswith("\\") else net
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"
    # a node named by digits alone could be read as ground ("000") or as a number
    return "n" + name if name[0].isdigit() else name


def convert(verilog_text, spice_text):
    pins = cell_pins(spice_text)
    module, ports, instances, assigns = read_netlist(verilog_text, pins)

    # nets joined by assigns become one node, named after a port where one is in the group
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in assigns:
        a, b = root(left), root(right)
        if a == b:
            continue
        keep, drop = (b, a) if (b in CONSTANTS or b in ports) and a not in CONSTANTS else (a, b)
        if keep in ports and drop in ports:
            raise GatesError(f"ports {keep} and {drop} are joined; give the bench one of them")
        parent[drop] = keep

    names, used = {}, set(SUPPLIES)

    def node(net):
        net = root(net)
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net not in names:
            base = spice_name(net)
            name, count = base, 1
            while name.upper() in used:
                count += 1
                name = f"{base}_{count}"
            used.add(name.upper())
            names[net] = name
        return names[net]

    tied = [port for port in ports if root(port) in CONSTANTS]
    if tied:
        raise GatesError("ports tied to a constant with no tie cell: " + ", ".join(tied))
    port_nodes = [node(port) for port in ports]
    if len(set(port_nodes)) != len(port_nodes):
        raise GatesError("two ports share a node after the assigns")
    lines = [
        f"* {module}: the flow's synthesised gate netlist of the logic on the kit's cells,",
        "* generated by simtrode/gates.py (make gates); do not edit",
        f"* ports: {' '.join(ports)} VDD VSS",
        f".subckt {module} " + " ".join(port_nodes + list(SUPPLIES)),
    ]
    counts, instance_names = {}, set()
    for cell, name, connections in instances:
        order = pins[cell]
        nets = []
        for pin in order:
            if pin in SUPPLIES:
                nets.append(pin)
            elif pin in connections:
                nets.append(node(connections[pin]))
            else:
                raise GatesError(f"instance {name} ({cell}) leaves pin {pin} open")
        extra = set(connections) - set(order)
        if extra:
            raise GatesError(f"instance {name} ({cell}) names pins the cell lacks: {', '.join(sorted(extra))}")
        label = "X" + spice_name(name)
        if label.upper() in instance_names:
            raise GatesError(f"two instances are named {label} in SPICE")
        instance_names.add(label.upper())
        lines.append(f"{label} {' '.join(nets)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1
    lines.append(".ends")
    return "\n".join(lines) + "\n", counts


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    verilog, cells, out = (Path(arg) for arg in argv[1:])
    for path in (verilog, cells):
        if not path.is_file():
            raise SystemExit(f"gates: {path}: no such file")
    try:
        text, counts = convert(verilog.read_text(), cells.read_text())
    except GatesError as error:
        raise SystemExit(f"gates: {verilog}: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"gates: {sum(counts.values())} cells of {len(counts)} kinds written to {out}")


if __name__ == "__main__":
    main(sys.argv)
