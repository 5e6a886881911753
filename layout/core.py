import importlib.util
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

from layout.mirror_sink import mirror_sink  # noqa: E402

OUT = Path("build/layout")
PICTURE = Path("doc/core.png")

# drawing order and colours of the picture
COLOURS = [
    ((31, 0), "#c8e6c9"),
    ((44, 0), "#fff3c4"),
    ((1, 0), "#2e7d32"),
    ((14, 0), "#ffb74d"),
    ((5, 0), "#d32f2f"),
    ((8, 0), "#1565c0"),
    ((10, 0), "#7e57c2"),
    ((30, 0), "#00838f"),
]


def builders():
    yield "mirror_sink", mirror_sink
    if importlib.util.find_spec("layout.mirror_source") is not None:
        from layout.mirror_source import mirror_source
        yield "mirror_source", mirror_source
    else:
        print("layout/mirror_source.py not there yet, mirror_source.gds not written", file=sys.stderr)


def picture(cells, path):
    fig, axes = plt.subplots(1, len(cells), figsize=(5 * len(cells), 4), dpi=110, squeeze=False)
    for axis, cell in zip(axes[0], cells):
        polygons = cell.get_polygons()
        for (layer, datatype), colour in COLOURS:
            points = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
            if points:
                axis.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none",
                                                   alpha=0.6))
        (x0, y0), (x1, y1) = cell.bounding_box()
        axis.set_xlim(x0 - 2, x1 + 2)
        axis.set_ylim(y0 - 2, y1 + 2)
        axis.set_aspect("equal")
        axis.set_title(cell.name)
        axis.set_xlabel("um")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    cells = []
    for name, build in builders():
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = build(lib)
        lib.write_gds(OUT / f"{name}.gds")
        print(f"wrote {OUT / name}.gds")
        cells.append(cell)
    picture(cells, PICTURE)
    print(f"wrote {PICTURE}")


if __name__ == "__main__":
    main()
