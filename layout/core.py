import importlib
import importlib.util
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

OUT = Path("build/layout")
PICTURES = Path("doc")

# every drawn block, each built by the function of its own name in layout/NAME.py
BLOCKS = ["mirror_sink", "mirror_source", "tg", "level_shifter", "comparator", "dac"]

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
    for name in BLOCKS:
        if importlib.util.find_spec(f"layout.{name}") is None:
            print(f"layout/{name}.py not there yet, {name}.gds not written", file=sys.stderr)
            continue
        yield name, getattr(importlib.import_module(f"layout.{name}"), name)


def picture(cell, path):
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = 4 / max(x1 - x0, y1 - y0)
    size = (max(2.5, (x1 - x0) * scale + 1), max(2.5, (y1 - y0) * scale + 1))
    fig, axis = plt.subplots(figsize=size, dpi=100)
    polygons = cell.get_polygons()
    for (layer, datatype), colour in COLOURS:
        points = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if points:
            axis.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=0.6))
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
    for name, build in builders():
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = build(lib)
        lib.write_gds(OUT / f"{name}.gds")
        print(f"wrote {OUT / name}.gds")
        path = PICTURES / f"layout_{name}.png"
        picture(cell, path)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
