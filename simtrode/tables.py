"""gm/ID tables of the kit's MOS devices, and the level shifter's delay table, from ngspice.

    build/venv/bin/python -m simtrode.tables            gm/ID tables, plots and the delay table
    build/venv/bin/python -m simtrode.tables gmid       gm/ID tables and plots only
    build/venv/bin/python -m simtrode.tables delay      level shifter delay table only
    build/venv/bin/python -m simtrode.tables point sg13_lv_nmos tt 1 12
                                                        one interpolated row (device, corner, L in um, gm/ID)

Run from the project's root. The gm/ID decks are benches/tables/*.sp. Each is run at every corner of
CORNERS with its .lib section and .temp rewritten, and each of its instances (one per length) gives
build/tables/DEVICE_CORNER_L<l>u.csv with the columns of COLUMNS. The plots go to doc/gmid_lv.png and
doc/gmid_hv.png. The delay table runs benches/level_shifter.sp at tt and slow with the rail at 3.0 and
3.6 V and writes build/tables/level_shifter_delay.csv.

Any ngspice error, a missing output file or a missing column stops the run with a non-zero exit.

Others quote table points with point():

    from simtrode.tables import point
    row = point("sg13_lv_nmos", "tt", 1.0, gm_id=12)   # or id_w=..., or vgs=...
    row["id_w"], row["vdsat"], row["ft"]
"""

from __future__ import annotations

import csv
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "tables"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# name: (process, temperature in C, VDD)
CORNERS = {
    "tt": ("tt", 27.0, 1.2),
    "slow": ("ss", 0.0, 1.08),
    "fast": ("ff", 70.0, 1.32),
}
GMID_CORNERS = ("tt", "slow", "fast")
DEVICES = {
    "sg13_lv_nmos": "benches/tables/lv_nmos.sp",
    "sg13_lv_pmos": "benches/tables/lv_pmos.sp",
    "sg13_hv_nmos": "benches/tables/hv_nmos.sp",
    "sg13_hv_pmos": "benches/tables/hv_pmos.sp",
}
COLUMNS = ("vgs", "id_w", "gm_id", "vdsat", "gds_id", "ft")
UNITS = {"vgs": "|VGS| in V", "id_w": "|ID|/W in A/um", "gm_id": "gm/ID in 1/V",
         "vdsat": "|VDSsat| in V (PSP vdss)", "gds_id": "gds/ID in 1/V", "ft": "gm/(2 pi cgg) in Hz"}
OP_VALUES = ("ids", "gm", "gds", "cgg", "vdss")

DELAY_DECK = "benches/level_shifter.sp"
DELAY_CORNERS = ("tt", "slow")
DELAY_RAILS = (3.0, 3.6)
DELAY_FIGURES = ("rise_ns", "fall_ns", "outb_rise_ns", "outb_fall_ns", "delay_ns", "pd_margin", "lv_stress_v",
                 "lv_steady_v", "powerup_out_v", "istat_high_na", "istat_low_na")


ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|doAnalyses|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|^Too (few|many) parameters for subcircuit|^\s*\w+\s*=\s*failed\s*$|"
                    r"measure .* failed", re.I)


class TableError(RuntimeError):
    pass


# ---------------------------------------------------------------- ngspice

def _spiceinit(folder: Path) -> None:
    osdi = sorted(OSDI.glob("*.osdi"))
    if not osdi:
        raise TableError(f"no OSDI models in {OSDI}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=8",
             *(f"osdi {path}" for path in osdi),
             f"setcs sourcepath = ( $sourcepath {ROOT} {MODELS} )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck: str, folder: Path, name: str = "deck.sp", timeout: float = 600) -> str:
    """Runs one deck in folder and returns ngspice's output. Raises TableError on any error."""
    _spiceinit(folder)
    path = folder / name
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise TableError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise TableError(f"ngspice timed out on {name} after {timeout:g} s") from error
    text = done.stdout + done.stderr
    (folder / (path.stem + ".log")).write_text(text)
    bad = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if done.returncode != 0 or bad:
        kept = OUT / "failed"
        kept.mkdir(parents=True, exist_ok=True)
        (kept / name).write_text(deck)
        (kept / (path.stem + ".log")).write_text(text)
        raise TableError(f"ngspice failed on {name} (exit {done.returncode}): "
                         + ("; ".join(bad[:4]) or text.strip()[-400:]) + f" (deck and log in {kept})")
    return text


def corner_deck(text: str, corner: str) -> str:
    """The deck with its MOS corner sections, temperature and vdd set for the corner."""
    process, temp, vdd = CORNERS[corner]
    text, count = re.subn(r"(?im)^\.lib\s+\S*?(cornerMOS(?:lv|hv)\.lib)\s+mos_\w+",
                          lambda m: f".lib {MODELS / m[1]} mos_{process}", text)
    if not count:
        raise TableError("the deck has no .lib line for cornerMOSlv.lib or cornerMOShv.lib")
    text = re.sub(r"(?im)^\.temp\s+.*$", f".temp {temp:g}", text)
    if not re.search(r"(?im)^\.temp", text):
        text = text.replace("\n", f"\n.temp {temp:g}\n", 1)
    return text


# ---------------------------------------------------------------- gm/ID tables

def _instances(deck: str, device: str):
    """(instance, W in um, L in um) of each swept device of a table deck."""
    found = []
    for name, w, l in re.findall(rf"(?im)^(x\w+)\s+\S+\s+g\s+0\s+0\s+{device}\s+w=(\S+)\s+l=(\S+)", deck):
        w_um = 4.0 if "w_um" in w else float(w.rstrip("u"))
        match = re.search(r"(?im)^\.param\b.*\bw_um\s*=\s*([\d.]+)", deck)
        if "w_um" in w and match:
            w_um = float(match[1])
        found.append((name.lower(), w_um, float(l.rstrip("u"))))
    if not found:
        raise TableError(f"no {device} instances found in its deck")
    return found


def _read_wrdata(path: Path) -> dict[str, np.ndarray]:
    if not path.exists():
        raise TableError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise TableError(f"{path.name}: {len(names)} names but {data.shape[1]} columns")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def _vds_abs(deck: str) -> float:
    match = re.search(r"(?im)^\.param\b.*\bvds_abs\s*=\s*([\d.]+)", deck)
    if not match:
        raise TableError("the deck sets no vds_abs")
    return float(match[1])


def table_path(device: str, corner: str, l_um: float, out: Path = OUT) -> Path:
    return out / f"{device}_{corner}_L{l_um:g}u.csv"


def gmid_tables(out: Path = OUT, corners=GMID_CORNERS, verbose=True) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device, deck_path in DEVICES.items():
        source = (ROOT / deck_path).read_text()
        instances = _instances(source, device)
        vds = _vds_abs(source)
        for corner in corners:
            process, temp, _ = CORNERS[corner]
            with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
                run_ngspice(corner_deck(source, corner), Path(folder), Path(deck_path).name)
                data = _read_wrdata(Path(folder) / "gm_table.txt")
            vgs = np.abs(data.get("v-sweep", np.array([])))
            if not vgs.size:
                raise TableError(f"{deck_path}: no sweep column")
            for name, w_um, l_um in instances:
                values = {}
                for q in OP_VALUES:
                    key = f"@n.{name}.n{device}[{q}]"
                    if key not in data:
                        raise TableError(f"{deck_path} at {corner}: column {key} is missing")
                    values[q] = np.abs(data[key])
                ids, gm, gds, cgg = values["ids"], values["gm"], values["gds"], values["cgg"]
                if np.any(ids <= 0) or np.any(cgg <= 0):
                    raise TableError(f"{deck_path} at {corner}: zero current or capacitance in {name}")
                rows = np.column_stack([vgs, ids / w_um, gm / ids, values["vdss"], gds / ids,
                                        gm / (2 * math.pi * cgg)])
                if not np.all(np.isfinite(rows)):
                    raise TableError(f"{deck_path} at {corner}: a value of {name} is not finite")
                path = table_path(device, corner, l_um, out)
                with path.open("w", newline="") as handle:
                    handle.write(f"# device = {device}\n# corner = {corner} (process {process}, {temp:g} C)\n"
                                 f"# l_um = {l_um:g}\n# w_um = {w_um:g}, ng = 1\n"
                                 f"# vds_abs_v = {vds:g} (|VDS| held fixed, source and bulk at 0, |VGS| swept)\n"
                                 f"# source = {deck_path}, ngspice operating point of the PSP instance "
                                 f"{name}.n{device}\n")
                    for column in COLUMNS:
                        handle.write(f"# {column}: {UNITS[column]}\n")
                    writer = csv.writer(handle)
                    writer.writerow(COLUMNS)
                    for row in rows:
                        writer.writerow([f"{value:.6g}" for value in row])
                written.append(path)
            if verbose:
                print(f"{device} {corner}: {len(instances)} lengths, |VDS| {vds:g} V")
    return written


# ---------------------------------------------------------------- lookup

_CACHE: dict[Path, tuple[dict, dict[str, np.ndarray]]] = {}


def _device_name(device: str) -> str:
    name = device.lower()
    if not name.startswith("sg13_"):
        name = "sg13_" + name
    if name not in DEVICES:
        raise ValueError(f"unknown device {device!r}: one of {', '.join(DEVICES)}")
    return name


def _corner_name(corner: str) -> str:
    name = {"ss": "slow", "ff": "fast"}.get(corner.lower(), corner.lower())
    if name not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}: one of {', '.join(CORNERS)}")
    return name


def load(device: str, corner: str, l_um: float, out: Path = OUT):
    """(header, columns) of one table."""
    path = table_path(_device_name(device), _corner_name(corner), l_um, out)
    if path not in _CACHE:
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run python -m simtrode.tables")
        header, rows = {}, []
        for line in path.read_text().splitlines():
            if line.startswith("#"):
                key, _, value = line[1:].partition("=")
                if value:
                    header[key.strip()] = value.strip()
            elif line.strip():
                rows.append(line.split(","))
        names = rows[0]
        data = np.array(rows[1:], dtype=float)
        _CACHE[path] = header, {name: data[:, k] for k, name in enumerate(names)}
    return _CACHE[path]


def lengths(device: str, corner: str = "tt", out: Path = OUT) -> list[float]:
    pattern = f"{_device_name(device)}_{_corner_name(corner)}_L*u.csv"
    return sorted(float(p.name.rsplit("_L", 1)[1][:-5]) for p in out.glob(pattern))


def _at_length(device, corner, l_um, by, value, out):
    header, data = load(device, corner, l_um, out)
    if by == "gm_id":
        # the branch from the gm/ID peak (weak inversion) up to the top of the sweep, where gm/ID falls
        start = int(np.argmax(data["gm_id"]))
        x = data["gm_id"][start:][::-1]
        index = slice(start, None)
        if not x[0] <= value <= x[-1]:
            raise ValueError(f"gm/ID {value} is outside {x[0]:.3g} to {x[-1]:.3g} for {device} {corner} L {l_um:g}u")
        flip = True
    elif by == "id_w":
        x, index, flip = np.log(data["id_w"]), slice(None), False
        value = math.log(value)
        if not x[0] <= value <= x[-1]:
            raise ValueError(f"ID/W outside the table for {device} {corner} L {l_um:g}u")
    else:
        x, index, flip = data["vgs"], slice(None), False
        if not x[0] <= value <= x[-1]:
            raise ValueError(f"VGS outside the table for {device} {corner} L {l_um:g}u")
    row = {}
    for column in COLUMNS:
        y = data[column][index]
        if flip:
            y = y[::-1]
        if column in ("id_w", "ft"):
            row[column] = float(np.exp(np.interp(value, x, np.log(y))))
        else:
            row[column] = float(np.interp(value, x, y))
    return row, header


def point(device: str, corner: str, l_um: float, gm_id: float | None = None, *, id_w: float | None = None,
          vgs: float | None = None, out: Path = OUT) -> dict:
    """One row of a gm/ID table, interpolated at a given gm/ID (above the weak-inversion peak), ID/W
    (A/um) or |VGS| (V). A length between two tabulated lengths is interpolated linearly in L.
    Returns vgs, id_w, gm_id, vdsat, gds_id, ft, with device, corner, l_um, vds_abs_v and source."""
    given = [(name, value) for name, value in (("gm_id", gm_id), ("id_w", id_w), ("vgs", vgs)) if value is not None]
    if len(given) != 1:
        raise ValueError("give exactly one of gm_id, id_w, vgs")
    by, value = given[0]
    device, corner = _device_name(device), _corner_name(corner)
    have = lengths(device, corner, out)
    if not have:
        raise FileNotFoundError(f"no tables for {device} {corner} in {out}: run python -m simtrode.tables")
    exact = [l for l in have if abs(l - l_um) < 1e-9]
    if exact:
        row, header = _at_length(device, corner, exact[0], by, value, out)
        note = "table"
    else:
        below = [l for l in have if l < l_um]
        above = [l for l in have if l > l_um]
        if not below or not above:
            raise ValueError(f"L {l_um} um is outside the tabulated {have[0]:g} to {have[-1]:g} um")
        l0, l1 = below[-1], above[0]
        r0, header = _at_length(device, corner, l0, by, value, out)
        r1, _ = _at_length(device, corner, l1, by, value, out)
        t = (l_um - l0) / (l1 - l0)
        row = {column: r0[column] + t * (r1[column] - r0[column]) for column in COLUMNS}
        note = f"interpolated between L {l0:g} and {l1:g} um"
    row.update(device=device, corner=corner, l_um=l_um, vds_abs_v=float(header["vds_abs_v"].split()[0]), source=note)
    return row


def describe(row: dict) -> str:
    return (f"{row['device']} {row['corner']} L {row['l_um']:g}u |VDS| {row['vds_abs_v']:g} V: "
            f"gm/ID {row['gm_id']:.3g}/V, ID/W {row['id_w'] * 1e6:.4g} uA/um, |VGS| {row['vgs']:.3f} V, "
            f"Vdsat {row['vdsat']:.3f} V, gds/ID {row['gds_id']:.3g}/V, fT {row['ft'] / 1e9:.3g} GHz ({row['source']})")


# ---------------------------------------------------------------- plots

def plots(out: Path = OUT, doc: Path = ROOT / "doc") -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    doc.mkdir(parents=True, exist_ok=True)
    written = []
    for family in ("lv", "hv"):
        fig, axes = plt.subplots(2, 2, figsize=(9, 7))
        for r, kind in enumerate(("nmos", "pmos")):
            device = f"sg13_{family}_{kind}"
            for l_um in lengths(device, "tt", out):
                _, data = load(device, "tt", l_um, out)
                keep = (data["gm_id"] > 0.5) & (data["id_w"] > 1e-10)
                axes[r, 0].semilogx(data["id_w"][keep] * 1e6, data["gm_id"][keep], label=f"L {l_um:g} um")
                axes[r, 1].semilogx(data["ft"][keep], data["gm_id"][keep], label=f"L {l_um:g} um")
            header, _ = load(device, "tt", lengths(device, "tt", out)[0], out)
            vds = header["vds_abs_v"].split()[0]
            axes[r, 0].set_title(f"{device}, tt 27 C, |VDS| {vds} V", fontsize=9)
            axes[r, 1].set_title(f"{device}, tt 27 C, fT = gm/(2 pi cgg)", fontsize=9)
            axes[r, 0].set_xlabel("|ID|/W (uA/um)")
            axes[r, 1].set_xlabel("fT (Hz)")
            for c in range(2):
                axes[r, c].set_ylabel("gm/ID (1/V)")
                axes[r, c].grid(True, which="both", alpha=0.3)
                axes[r, c].legend(fontsize=7)
            axes[r, 0].set_xlim(1e-4, None)
        fig.tight_layout()
        path = doc / f"gmid_{family}.png"
        fig.savefig(path, dpi=80)
        plt.close(fig)
        written.append(path)
    return written


# ---------------------------------------------------------------- level shifter delay table

def figures(text: str) -> dict[str, float]:
    """Every 'name = number' that a deck printed (meas, print, echo), the last value of each, as signoff reads them."""
    found = {}
    for line in text.split("\n"):
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)", line)
        if match and match[3].strip() != "bytes." and re.fullmatch(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", match[2]):
            found[match[1].lower()] = float(match[2])
    return found


def bench_deck(deck_path: str, corner: str, params: dict | None = None) -> str:
    """A project bench with its models, cells, temperature and parameters for one corner, as signoff
    would run it: the corner's .params follow the deck, so they win over its defaults."""
    process, temp, vdd = CORNERS[corner]
    text = (ROOT / deck_path).read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"(?im)^\.(lib|include)\s.*$", "", body)
    body = re.sub(r"(?im)^\.temp\s.*$", "", body)
    cells = sorted(set(re.findall(r"(?im)^x\S*\s.*?\s(\w+)\s*(?:\S+=\S+\s*)*$", body)))
    includes = [f".include {ROOT / 'circuits' / (cell + '.spice')}" for cell in cells
                if (ROOT / "circuits" / (cell + ".spice")).exists()]
    stdcell = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = [title,
             f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
             f".lib {MODELS / 'cornerMOShv.lib'} mos_{process}",
             f".include {stdcell}",
             *includes,
             f".temp {temp:g}",
             body.rstrip().removesuffix(".end").rstrip(),
             f".param vdd={vdd:g}",
             *(f".param {k}={v:g}" for k, v in (params or {}).items()),
             ".end"]
    return "\n".join(lines) + "\n"


def run_bench(deck_path: str, corner: str, params: dict | None = None, keep: Path | None = None) -> dict[str, float]:
    with tempfile.TemporaryDirectory(prefix="bench_") as folder:
        where = keep or Path(folder)
        where.mkdir(parents=True, exist_ok=True)
        text = run_ngspice(bench_deck(deck_path, corner, params), where, Path(deck_path).name)
    return figures(text)


def delay_table(out: Path = OUT, verbose=True) -> Path:
    if not (ROOT / DELAY_DECK).exists():
        raise TableError(f"{DELAY_DECK} is missing")
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in DELAY_CORNERS:
        for rail in DELAY_RAILS:
            found = run_bench(DELAY_DECK, corner, {"vstim": rail})
            missing = [name for name in ("rise_ns", "fall_ns") if name not in found]
            if missing:
                raise TableError(f"{DELAY_DECK} at {corner}, {rail} V printed no {', '.join(missing)}")
            found.setdefault("delay_ns", max(found["rise_ns"], found["fall_ns"]))
            process, temp, vdd = CORNERS[corner]
            rows.append([corner, process, f"{temp:g}", f"{vdd:g}", f"{rail:g}",
                         *(f"{found[name]:.4g}" if name in found else "" for name in DELAY_FIGURES)])
            if verbose:
                print(f"level_shifter {corner} {rail:g} V: " + ", ".join(
                    f"{name} {found[name]:.4g}" for name in DELAY_FIGURES if name in found))
    path = out / "level_shifter_delay.csv"
    with path.open("w", newline="") as handle:
        handle.write(f"# source = {DELAY_DECK}, IN crossing VDD/2 to OUT (OUTB) crossing VSTIM/2, "
                     "loaded by one tg and 20 fF of wire on each output\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "process", "temp_c", "vdd_v", "vstim_v", *DELAY_FIGURES])
        writer.writerows(rows)
    return path


# ---------------------------------------------------------------- command line

def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    what = argv[0] if argv else "all"
    try:
        if what == "point":
            if len(argv) != 5:
                print("usage: python -m simtrode.tables point DEVICE CORNER L_UM GM_ID", file=sys.stderr)
                return 2
            print(describe(point(argv[1], argv[2], float(argv[3]), float(argv[4]))))
            return 0
        if what not in ("all", "gmid", "delay"):
            print(__doc__, file=sys.stderr)
            return 2
        start = time.time()
        if (OUT / "failed").exists():
            for stale in (OUT / "failed").iterdir():
                stale.unlink()
            (OUT / "failed").rmdir()
        if what in ("all", "gmid"):
            written = gmid_tables()
            for path in plots():
                print(f"wrote {path.relative_to(ROOT)}")
            print(f"wrote {len(written)} tables in {OUT.relative_to(ROOT)}")
        if what in ("all", "delay"):
            print(f"wrote {delay_table().relative_to(ROOT)}")
        print(f"done in {time.time() - start:.1f} s")
        return 0
    except (TableError, FileNotFoundError, ValueError, KeyError, OSError) as error:
        print(f"simtrode.tables: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
