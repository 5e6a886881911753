import sys
from itertools import combinations
from pathlib import Path

import numpy as np

from simtrode.measure import MeasureError, run

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd")


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, comments and control blocks dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines, in_control = [], False
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
        if in_control:
            if lowered.startswith(".endc"):
                in_control = False
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(path):
    """Subcircuit definitions and top-level instances of a deck, following .include."""
    path = Path(path)
    subcircuits, top, stack = {}, [], []
    pending = [path]
    while pending:
        current = pending.pop(0)
        for line in logical_lines(current):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                target = Path(words[1].strip("'\""))
                pending.append(target if target.is_absolute() else current.parent / target)
            elif keyword == ".subckt":
                stack.append((words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], []))
            elif keyword == ".ends":
                if not stack:
                    raise MeasureError(f"{current}: .ends without .subckt")
                name, ports, body = stack.pop()
                subcircuits[name] = (ports, body)
            elif keyword[0] == "x":
                (stack[-1][2] if stack else top).append(words)
    if stack:
        raise MeasureError(f"{path}: .subckt {stack[-1][0]} is not closed")
    return subcircuits, top


def instance(words):
    """Name, nets and subcircuit of an X line."""
    plain = [word.lower() for word in words if "=" not in word]
    if len(plain) < 3:
        raise MeasureError(f"instance line too short: {' '.join(words)}")
    return plain[0], plain[1:-1], plain[-1]


def lv_devices(path):
    """Every sg13_lv instance of the deck as (path, [d, g, s, b]) with top-level net names."""
    subcircuits, top = read_netlist(path)
    devices = []

    def expand(words, prefix, nets_of):
        name, nets, cell = instance(words)
        full = prefix + name
        actual = [nets_of(net) for net in nets]
        if cell in LV_MODELS:
            if len(actual) != 4:
                raise MeasureError(f"{full}: an LV device needs four terminals")
            devices.append((full, actual))
            return
        if cell not in subcircuits:
            return
        ports, body = subcircuits[cell]
        if len(ports) != len(actual):
            raise MeasureError(f"{full}: {len(actual)} nets for the {len(ports)} ports of {cell}")
        mapping = dict(zip(ports, actual))

        def inner(net):
            if net in GROUND:
                return "0"
            return mapping.get(net, f"{full}.{net}")

        for child in body:
            expand(child, full + ".", inner)

    for words in top:
        expand(words, "", lambda net: "0" if net in GROUND else net)
    if not devices:
        raise MeasureError(f"{path}: no sg13_lv device found")
    return devices


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real analysis, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names, in_variables = [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks variable or point counts") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise MeasureError(f"{path}: expected {count} real variables, found {len(names)}")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=marker + len("Binary:\n"))
    if values.size != count * points:
        raise MeasureError(f"{path}: {values.size} values for {count * points}")
    table = values.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def voltage(vectors, net):
    if net == "0":
        return 0.0
    for key in (f"v({net})", net):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"no voltage saved for net {net}")


def steady_window(vectors):
    """Time points at which the bench's window marker v(steady) is high."""
    time = vectors.get("time")
    if time is None or time.size < 2:
        raise MeasureError("the record has no time vector")
    marker = vectors.get("v(steady)", vectors.get("steady"))
    if marker is None:
        raise MeasureError("the record has no steady-window marker v(steady)")
    steady = np.asarray(marker) > 0.5
    if not steady.any():
        raise MeasureError("the steady window is empty")
    return steady


def worst_stress(devices, vectors, steady):
    """Largest voltage across any two terminals: (steady value, where), (peak value, where)."""
    time = vectors["time"]
    best_steady, best_peak = (-1.0, ""), (-1.0, "")
    for name, nets in devices:
        levels = [voltage(vectors, net) for net in nets]
        for (first, a), (second, b) in combinations(zip("dgsb", levels), 2):
            across = np.abs(np.broadcast_to(np.asarray(a) - np.asarray(b), time.shape))
            where = f"{name} {first}{second}"
            if across[steady].max() > best_steady[0]:
                best_steady = (float(across[steady].max()), where)
            if across.max() > best_peak[0]:
                best_peak = (float(across.max()), where)
    return best_steady, best_peak


def stress_report(folder):
    folder = Path(folder)
    devices = lv_devices(folder / "run.sp")
    records = sorted(folder.glob("stress[0-9]*"))
    if not records:
        raise MeasureError(f"{folder}: no stress record")
    lines, steady_all, peak_all = [f"lv_devices = {len(devices)}"], [], []
    for record in records:
        vectors = read_raw(record)
        window = steady_window(vectors)
        steady, peak = worst_stress(devices, vectors, window)
        span = vectors["time"][window]
        lines.append(f"{record.stem}: steady {steady[0]:.4f} V at {steady[1]} ({span[0] * 1e6:.1f} to {span[-1] * 1e6:.1f} us), "
                     f"peak {peak[0]:.4f} V at {peak[1]}")
        steady_all.append(steady[0])
        peak_all.append(peak[0])
    lines += [f"lv_stress_v = {max(steady_all):.4f}", f"lv_stress_peak_v = {max(peak_all):.4f}"]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python -m simtrode.stress RUN_FOLDER", file=sys.stderr)
        return 2
    return run(stress_report, argv[1])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
