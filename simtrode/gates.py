import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
# write_spice's node for a pin left open, by the Makefile's -nc_prefix
OPEN = "open_"

USAGE = "usage: python -m simtrode.gates YOSYS.spice CELLS.v CELLS.spice OUT.spice"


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


def model_pins(verilog_text):
    """Each kit cell's pins in its Verilog model's order."""
    pins = {}
    for name, ports in re.findall(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;", verilog_text, re.M):
        pins[name] = [port.strip() for port in ports.split(",") if port.strip()]
    if not pins:
        raise GatesError("no module in the kit's cell models")
    return pins


def read_subckt(text):
    """The one subcircuit's name, ports and element lines."""
    subckts, current = [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise GatesError(f"subcircuit {words[1]} inside {current[0]}")
            current = (words[1], words[2:], [])
            subckts.append(current)
        elif head == ".ends":
            current = None
        elif current is None:
            raise GatesError(f"element outside a subcircuit (was the module written as top?): {line}")
        else:
            current[2].append(words)
    if len(subckts) != 1:
        raise GatesError(f"{len(subckts)} subcircuits in the gate netlist, not one")
    return subckts[0]


def convert(netlist_text, verilog_text, spice_text):
    models, cells = model_pins(verilog_text), cell_pins(spice_text)
    module, ports, elements = read_subckt(netlist_text)
    lines = [
        f"* {module}: the flow's synthesised gate netlist of the logic on the kit's cells,",
        "* written by Yosys's write_spice and simtrode/gates.py (make gates); do not edit",
        f".subckt {module} " + " ".join(ports + list(SUPPLIES)),
    ]
    nodes = set(ports)
    counts = {}
    for words in elements:
        name = words[0]
        if name[0] in "Vv":
            # an assign, as a 0 V source
            nodes.update(words[1:3])
            lines.append(" ".join(words))
            continue
        cell, connected = words[-1], words[1:-1]
        if cell not in cells:
            raise GatesError(f"cell {cell} is not in the kit's cell netlists")
        if cell not in models:
            raise GatesError(f"cell {cell} is not in the kit's cell models")
        if len(connected) != len(models[cell]):
            raise GatesError(f"instance {name} ({cell}) has {len(connected)} nodes for "
                             f"{len(models[cell])} pins")
        by_pin = dict(zip(models[cell], connected))
        for pin, node in by_pin.items():
            if node.startswith(OPEN):
                raise GatesError(f"instance {name} ({cell}) leaves pin {pin} open")

        # write_spice gives the nodes in the order of the Verilog model, which for sg13g2_slgcp_1
        # (GATE before CLK) is not the subcircuit's order, and the models have no supply pins, so
        # every instance is written again by pin name in the subcircuit's order
        nets = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nets.append(pin)
            elif pin in by_pin:
                nets.append(by_pin.pop(pin))
            else:
                raise GatesError(f"cell {cell}: pin {pin} of its subcircuit is not in its model")
        if by_pin:
            raise GatesError(f"cell {cell}: pins {', '.join(by_pin)} of its model are not in its subcircuit")
        nodes.update(nets)
        lines.append(f"{name} {' '.join(nets)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    # ngspice folds case, so nets that differ only in case would become one node
    folded = {}
    for node in sorted(nodes):
        other = folded.setdefault(node.lower(), node)
        if other != node:
            raise GatesError(f"nets {other} and {node} are one node in ngspice")
    lines.append(".ends")
    return "\n".join(lines) + "\n", counts


def main(argv):
    if len(argv) != 5:
        raise SystemExit(USAGE)
    netlist, models, cells, out = (Path(arg) for arg in argv[1:])
    for path in (netlist, models, cells):
        if not path.is_file():
            raise SystemExit(f"gates: {path}: no such file")
    try:
        text, counts = convert(netlist.read_text(), models.read_text(), cells.read_text())
    except GatesError as error:
        raise SystemExit(f"gates: {netlist}: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"gates: {sum(counts.values())} cells of {len(counts)} kinds written to {out}")


if __name__ == "__main__":
    main(sys.argv)
