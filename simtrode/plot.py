import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from simtrode import commit
from simtrode.measure import MeasureError, linearity, phase_edges, phase_settling, read_columns


def pulse(folder, out):
    record = Path(folder) / "tt" / "pulse.txt"
    time, current, electrode, test_node, strobe, *bits = read_columns(record, 9)
    code = sum(bit * 2 ** index for index, bit in enumerate(bit > 0.5 for bit in bits))
    us = time * 1e6

    figure, (search, drive, voltage) = plt.subplots(3, 1, figsize=(8, 7), dpi=80)
    search.plot(us, test_node, label="V(T)")
    search.plot(us, strobe, label="comp_clk", linewidth=0.8)
    search.set_xlim(60, 100)
    search.set_ylabel("V")
    code_axis = search.twinx()
    code_axis.step(us, code, color="black", where="post", label="trim[4:0]")
    code_axis.set_ylim(-0.5, 31.5)
    code_axis.set_ylabel("trim[4:0]")
    search.legend(loc="upper left", fontsize=8)
    search.set_title("trim search")

    drive.plot(us, current * 1e6)
    drive.set_ylabel("electrode current (uA)")
    drive.set_title("cathodic 100 us, gap 10 us, anodic 100 us, shorting")

    voltage.plot(us, electrode)
    voltage.set_ylabel("V(ELEC)")
    voltage.set_xlabel("time (us)")

    figure.suptitle(f"function bench, tt, extracted core, commit {commit()}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


def settling(folder, out):
    record = Path(folder) / "tt" / "settling.txt"
    time, current, cathodic, anodic = read_columns(record, 3)
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), dpi=80, sharey="row")

    for row, (name, control, sign) in enumerate((("cathodic", cathodic, -1), ("anodic", anodic, 1))):
        on, off = phase_edges(time, control)
        final = sign * phase_settling(time, current, on, off)[0]
        for column, (edge, label) in enumerate(((on, "switch closes"), (off, "switch opens"))):
            axis = axes[row][column]
            window = (time >= edge - 100e-9) & (time <= edge + 600e-9)
            axis.plot((time[window] - edge) * 1e9, sign * current[window] * 1e6)
            level = final if column == 0 else 0.0
            for band in (-0.05, 0.05):
                axis.axhline((level + band * final) * 1e6, color="grey", linewidth=0.6, linestyle="--")
            peak = float(np.max(sign * current[window]))
            axis.set_ylim(-0.1 * final * 1e6, 1.4 * final * 1e6)
            if peak > 1.4 * final:
                axis.annotate(f"peak {peak * 1e6:.0f} uA", xy=(0.55, 0.88), xycoords="axes fraction", fontsize=8)
            axis.set_title(f"{name}, {label}", fontsize=9)
            axis.set_xlabel("time after the edge (ns)")
        axes[row][0].set_ylabel("electrode current (uA)")

    figure.suptitle(f"settling bench, code 31, tt, extracted core, 5% bands, commit {commit()}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


def transfer(folder, out):
    record = Path(folder) / "tt" / "staircase.csv"
    if not record.is_file():
        raise MeasureError(f"{record}: no such file")
    data = np.genfromtxt(record, delimiter=",", names=True)
    figure, (curve, inl_axis, dnl_axis) = plt.subplots(3, 1, figsize=(8, 7.5), dpi=80, sharex=True)

    for side, colour in (("sink", "tab:blue"), ("source", "tab:red")):
        for suffix, style, label in (("_ua", "-", "transistors"), ("_model_ua", "--", "model")):
            current = np.abs(data[side + suffix])
            curve.plot(data["code"], current, style, color=colour, label=f"{side}, {label}")
            inl, dnl = linearity(current)
            inl_axis.plot(data["code"], inl, style, color=colour, marker="." if style == "-" else None)
            dnl_axis.plot(data["code"][1:], dnl, style, color=colour, marker="." if style == "-" else None)

    curve.set_ylabel("current (uA)")
    curve.legend(fontsize=8)
    inl_axis.set_ylabel("INL (LSB)")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code")
    for axis in (inl_axis, dnl_axis):
        axis.axhline(0, color="grey", linewidth=0.6)
    figure.suptitle(f"model bench, tt, extracted core, transistors (solid) and model (dashed), commit {commit()}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


PLOTS = {"pulse": pulse, "settling": settling, "transfer": transfer}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print("usage: python -m simtrode.plot pulse|settling|transfer RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    try:
        PLOTS[argv[1]](argv[2], argv[3])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
