import re
import sys
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    pass


def figures(text):
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)", text):
        found[name.lower()] = float(value)
    return found


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: empty")
    return figures(text)


def series(values, prefix, count):
    names = [f"{prefix}{index}" for index in range(count)]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"missing {len(missing)} of {count} values, first {missing[0]}")
    return np.array([values[name] for name in names])


def linearity(currents):
    """INL and DNL in LSB against the line through both end codes."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or len(currents) < 3:
        raise MeasureError("a staircase needs at least three codes")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("a staircase holds a value that is not a number")
    codes = np.arange(len(currents))
    lsb = (currents[-1] - currents[0]) / codes[-1]
    if lsb == 0:
        raise MeasureError("the staircase does not move")
    inl = (currents - currents[0] - lsb * codes) / lsb
    dnl = np.diff(currents) / lsb - 1
    return inl, dnl


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    return float(values.flat[np.argmax(np.abs(values))])


def mismatch_pct(source, sink):
    """Source against sink, in percent of the sink; positive when the source is stronger."""
    source, sink = float(source), float(sink)
    if sink == 0 or not np.isfinite(source) or not np.isfinite(sink):
        raise MeasureError("mismatch needs a finite, non-zero sink current")
    return (abs(source) - abs(sink)) / abs(sink) * 100


def settle_time(time, value, edge, final, band=0.05, reference=None):
    """Time after the edge at which the value enters final +- band*|reference| for good."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal, non-trivial arrays")
    scale = abs(final if reference is None else reference)
    if scale == 0:
        raise MeasureError("settling needs a non-zero final or reference value")
    after = time >= edge
    if not after.any():
        raise MeasureError("the edge lies after the record")
    outside = np.abs(value - final) > band * scale
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    if late[-1] == time.size - 1:
        raise MeasureError("the value never settles within the record")
    return float(time[late[-1] + 1] - edge)


def linearity_report(path):
    values = read_figures(path)
    lines = []
    worst_inl = worst_dnl = 0.0
    for side in ("isnk", "isrc"):
        inl, dnl = linearity(series(values, side, 32))
        lines.append(f"{side}_inl_lsb = {worst(inl):.4f}")
        lines.append(f"{side}_dnl_lsb = {worst(dnl):.4f}")
        worst_inl = max(worst_inl, float(np.max(np.abs(inl))))
        worst_dnl = max(worst_dnl, float(np.max(np.abs(dnl))))
    lines.append(f"inl_lsb = {worst_inl:.4f}")
    lines.append(f"dnl_lsb = {worst_dnl:.4f}")
    return "\n".join(lines)


def read_columns(path, count):
    """Columns of an ngspice wrdata file, one scale column before each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: expected {2 * count} columns of data, found {data.shape[1] if data.size else 0}")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(count)]


def crossings(time, signal, level):
    above = signal > level
    flips = np.nonzero(above[1:] != above[:-1])[0]
    return [(float(time[index + 1]), bool(above[index + 1])) for index in flips]


def phase_edges(time, control):
    level = (np.max(control) + np.min(control)) / 2
    edges = crossings(time, control, level)
    if len(edges) != 2 or not edges[0][1] or edges[1][1]:
        raise MeasureError("a phase control must rise once and fall once")
    return edges[0][0], edges[1][0]


def phase_settling(time, current, on, off, hold=2e-6, tail=0.5e-6):
    """Settling at both edges of one phase and the charge the edges add to the ideal rectangle."""
    window = (time >= off - tail) & (time < off)
    if window.sum() < 2:
        raise MeasureError("no samples before the phase ends")
    final = float(np.mean(current[window]))
    during = (time >= on) & (time < off)
    rise = settle_time(time[during], current[during], on, final)
    after = (time >= off) & (time <= off + hold)
    fall = settle_time(time[after], current[after], off, 0.0, reference=final)
    ideal = final * (off - on)
    span = (time >= on) & (time <= off + hold)
    charge = float(np.trapezoid(current[span], time[span]))
    return final, rise, fall, charge - ideal


def settling_report(path, phase_time=100e-6):
    time, current, cathodic, anodic = read_columns(path, 3)
    lines, settle, edge = [], [], []
    for name, control in (("cath", cathodic), ("anod", anodic)):
        on, off = phase_edges(time, control)
        final, rise, fall, extra = phase_settling(time, current, on, off)
        share = extra / (final * phase_time) * 100
        lines += [f"{name}_current_ua = {final * 1e6:.4f}", f"{name}_rise_ns = {rise * 1e9:.2f}",
                  f"{name}_fall_ns = {fall * 1e9:.2f}", f"{name}_edge_charge_pc = {extra * 1e12:.3f}",
                  f"{name}_edge_charge_pct = {share:.5f}"]
        settle += [rise, fall]
        edge.append(share)
    lines += [f"settle_ns = {max(settle) * 1e9:.2f}", f"edge_charge_pct = {worst(edge):.5f}"]
    return "\n".join(lines)


REPORTS = {"linearity": linearity_report, "settling": settling_report}


def run(report, path):
    """Print a report's figures, or the error and a non-zero status."""
    try:
        print(report(path))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    if len(argv) != 3 or argv[1] not in REPORTS:
        print("usage: python -m simtrode.measure linearity|settling FILE", file=sys.stderr)
        return 2
    return run(REPORTS[argv[1]], argv[2])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
