import struct

import numpy as np
import pytest

from simtrode import stress
from simtrode.measure import MeasureError

CASES = "tests/cases"


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: stress case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *(vectors[name][row] for name in names)) for row in range(points))
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_devices_found_through_the_hierarchy():
    devices = dict(stress.lv_devices(f"{CASES}/stress_deck.sp"))
    assert devices == {"xtop.xlow": ["mid", "xtop.inner", "0", "0"],
                       "xtop.xup": ["xtop.inner", "xtop.inner", "rail", "rail"]}


def test_worst_pair_known_answer(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "v(mid)": np.full(11, 0.5), "v(rail)": np.full(11, 3.3),
               "v(xtop.inner)": np.full(11, 2.1), "v(steady)": (time >= 0.5e-6).astype(float)}
    vectors["v(xtop.inner)"][3] = 0.3
    write_raw(tmp_path / "stress0", vectors)
    devices = stress.lv_devices(f"{CASES}/stress_deck.sp")
    record = stress.read_raw(tmp_path / "stress0")
    steady, peak = stress.worst_stress(devices, record, stress.steady_window(record))
    assert steady[0] == pytest.approx(2.1) and steady[1] == "xtop.xlow gs"
    assert peak[0] == pytest.approx(3.0) and peak[1] == "xtop.xup ds"


@pytest.mark.parametrize("low, high", [(0.2, 0.9), (0.9, 0.2)])
def test_worst_of_two_records_in_both_orders(tmp_path, low, high):
    time = np.linspace(0, 1e-6, 5)
    for index, level in enumerate((low, high)):
        write_raw(tmp_path / f"stress{index}", {"time": time, "v(mid)": np.full(5, level), "v(rail)": np.full(5, 1.0),
                                                "v(xtop.inner)": np.full(5, 1.0), "v(steady)": np.ones(5)})
    (tmp_path / "run.sp").write_text(open(f"{CASES}/stress_deck.sp").read())
    (tmp_path / "stress_cells.spice").write_text(open(f"{CASES}/stress_cells.spice").read())
    report = stress.stress_report(tmp_path)
    assert "lv_stress_v = 1.0000" in report


def test_steady_window_inside_the_record(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    inner = np.full(11, 0.5)
    inner[9:] = 1.5
    write_raw(tmp_path / "stress0", {"time": time, "v(mid)": np.full(11, 0.5), "v(rail)": np.full(11, 1.0),
                                     "v(xtop.inner)": inner, "v(steady)": ((time > 0.3e-6) & (time < 0.8e-6)).astype(float)})
    (tmp_path / "run.sp").write_text(open(f"{CASES}/stress_deck.sp").read())
    (tmp_path / "stress_cells.spice").write_text(open(f"{CASES}/stress_cells.spice").read())
    report = stress.stress_report(tmp_path)
    assert "lv_stress_v = 0.5000" in report and "lv_stress_peak_v = 1.5000" in report
    assert "(0.4 to 0.7 us)" in report


@pytest.mark.parametrize("marker", [None, np.zeros(5)])
def test_missing_or_empty_window_fails(tmp_path, marker):
    time = np.linspace(0, 1e-6, 5)
    vectors = {"time": time, "v(mid)": np.zeros(5), "v(rail)": np.zeros(5), "v(xtop.inner)": np.zeros(5)}
    if marker is not None:
        vectors["v(steady)"] = marker
    write_raw(tmp_path / "stress0", vectors)
    with pytest.raises(MeasureError, match="steady"):
        stress.steady_window(stress.read_raw(tmp_path / "stress0"))


def test_missing_net_fails(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_raw(tmp_path / "stress0", {"time": time, "v(mid)": np.zeros(5), "v(rail)": np.zeros(5)})
    devices = stress.lv_devices(f"{CASES}/stress_deck.sp")
    with pytest.raises(MeasureError, match="xtop.inner"):
        stress.worst_stress(devices, stress.read_raw(tmp_path / "stress0"), 0)


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "stress0").write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 9\nVariables:\n\t0\ttime\ttime\nBinary:\n\0\0")
    with pytest.raises(MeasureError):
        stress.read_raw(tmp_path / "stress0")


def test_missing_records_fail(tmp_path):
    (tmp_path / "run.sp").write_text(open(f"{CASES}/stress_deck.sp").read())
    (tmp_path / "stress_cells.spice").write_text(open(f"{CASES}/stress_cells.spice").read())
    with pytest.raises(MeasureError, match="no stress"):
        stress.stress_report(tmp_path)


def test_unclosed_subcircuit_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.subckt open A\nX1 A A A A sg13_lv_nmos w=1u l=1u\n.end\n")
    with pytest.raises(MeasureError, match="not closed"):
        stress.lv_devices(tmp_path / "run.sp")
