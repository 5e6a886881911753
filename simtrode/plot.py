import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from simtrode import commit
from simtrode.measure import MeasureError, read_columns


def pulse(folder, out):
    record = Path(folder) / "tt" / "pulse.txt"
    time, current, electrode, test_node, strobe, *bits = read_columns(record, 8)
    code = sum(bit * 2 ** index for index, bit in enumerate(bit > 0.5 for bit in bits))
    us = time * 1e6

    figure, (search, drive, voltage) = plt.subplots(3, 1, figsize=(8, 7), dpi=80)
    search.plot(us, test_node, label="V(T)")
    search.plot(us, strobe, label="comp_clk", linewidth=0.8)
    search.set_xlim(60, 100)
    search.set_ylabel("V")
    code_axis = search.twinx()
    code_axis.step(us, code, color="black", where="post", label="trim[3:0]")
    code_axis.set_ylim(-0.5, 15.5)
    code_axis.set_ylabel("trim[3:0]")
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


def main(argv):
    if len(argv) != 4 or argv[1] != "pulse":
        print("usage: python -m simtrode.plot pulse RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    try:
        pulse(argv[2], argv[3])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
