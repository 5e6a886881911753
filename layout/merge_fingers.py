import argparse
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_[np]mos$")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the number {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice_number(number, unit):
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{number / scale:.6g}{unit}"


def logical_lines(text, name):
    """Join '+' continuation lines, keeping the number of the first physical line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{name}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def parse_mos(tokens, where):
    """Return (name, nets, model, parameters) of an X line with a MOS model, or None."""
    positional = [t for t in tokens if "=" not in t]
    params = [t for t in tokens if "=" in t]
    if len(positional) < 2 or not MOS_MODEL.match(positional[-1]):
        return None
    if len(positional) != 6:
        raise NetlistError(f"{where}: a MOS instance needs 4 nets, found {len(positional) - 2}")
    if tokens[:6] != positional:
        raise NetlistError(f"{where}: parameters before the model")
    parameters = {}
    for item in params:
        key, _, text = item.partition("=")
        if not key or not text:
            raise NetlistError(f"{where}: cannot read the parameter {item!r}")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: MOS instance without {key}")
    return positional[0], positional[1:5], positional[5], parameters


def merge(text, name="netlist"):
    """Return (merged text, MOS instances before, after). Instances of one model, length and finger
    width on the same gate, body and drain-source pair (in either order) become one, with ng
    fingers, the summed width and the junction areas summed on each side."""
    lines = logical_lines(text, name)
    out = []
    groups = {}
    before = 0
    depth = 0
    for number, line in lines:
        where = f"{name}:{number}"
        stripped = line.strip()
        lowered = stripped.lower()
        if not stripped or stripped.startswith("*"):
            out.append(line)
            continue
        if lowered.startswith(".subckt"):
            if depth:
                raise NetlistError(f"{where}: .subckt inside a subcircuit")
            depth = 1
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            if not depth:
                raise NetlistError(f"{where}: .ends without .subckt")
            depth = 0
            out.append(line)
            continue
        if stripped.startswith("."):
            out.append(line)
            continue
        if not stripped[0].isalpha():
            raise NetlistError(f"{where}: cannot read the line {stripped[:40]!r}")
        if not depth:
            raise NetlistError(f"{where}: element outside a subcircuit")
        tokens = stripped.split()
        mos = parse_mos(tokens, where) if tokens[0][0] in "xX" else None
        if mos is None:
            out.append(line)
            continue

        before += 1
        instance, (drain, gate, source, body), model, parameters = mos
        fingers = int(value(parameters.get("ng", "1"), where))
        width = value(parameters["w"], where)
        others = tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED + ("ng",)))
        key = (model, value(parameters["l"], where), round(width / fingers * 1e12), gate, body,
               frozenset((drain, source)), others)
        sums = {k: value(parameters[k], where) if k in parameters else None for k in SUMMED}
        if key not in groups:
            groups[key] = dict(name=instance, drain=drain, gate=gate, source=source, body=body,
                               model=model, others=others, fingers=0, sums=dict.fromkeys(SUMMED, 0.0),
                               given={k for k in SUMMED if k in parameters})
            out.append(key)
        group = groups[key]
        if {k for k in SUMMED if k in parameters} != group["given"]:
            raise NetlistError(f"{where}: {instance} gives other parameters than {group['name']}")
        if drain != group["drain"]:
            sums["ad"], sums["as"] = sums["as"], sums["ad"]
            sums["pd"], sums["ps"] = sums["ps"], sums["pd"]
        group["fingers"] += fingers
        for k in group["given"]:
            group["sums"][k] += sums[k]
    if depth:
        raise NetlistError(f"{name}: .subckt without .ends")
    if before == 0:
        raise NetlistError(f"{name}: no MOS instance found")

    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        group = groups[item]
        fields = [group["name"], group["drain"], group["gate"], group["source"], group["body"],
                  group["model"]]
        for k in ("ad", "pd", "as", "ps"):
            if k in group["given"]:
                fields.append(f"{k}={spice_number(group['sums'][k], 'p' if k in ('ad', 'as') else 'u')}")
        fields.append(f"w={spice_number(group['sums']['w'], 'u')}")
        fields += [f"{k}={v}" for k, v in group["others"]]
        fields.append(f"ng={group['fingers']}")
        text_out.append(" ".join(fields))
    return "\n".join(text_out) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of a Magic netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path)
    args = parser.parse_args(argv)
    output = args.output or args.netlist.with_suffix(".merged.spice")
    try:
        text, before, after = merge(args.netlist.read_text(), str(args.netlist))
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"{args.netlist}: {before} MOS instances, {after} after merging, written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
