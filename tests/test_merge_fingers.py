import pytest

from layout import merge_fingers

CASES = "tests/cases"


def instances(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("X"):
            tokens = line.split()
            params = dict(t.split("=") for t in tokens if "=" in t)
            rows[tokens[0]] = (tokens[1:6], params)
    return rows


def known():
    with open(f"{CASES}/merge_fingers.spice") as handle:
        return merge_fingers.merge(handle.read(), "merge_fingers.spice")


def test_counts():
    _, before, after = known()
    assert (before, after) == (7, 5)


def test_merged_instance():
    text, _, _ = known()
    nets, params = instances(text)["X0"]
    assert nets == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert params["ng"] == "3"
    assert merge_fingers.value(params["w"], "") == pytest.approx(6e-6)
    assert merge_fingers.value(params["l"], "") == pytest.approx(1e-6)


def test_drain_source_order():
    text, _, _ = known()
    _, params = instances(text)["X0"]
    assert merge_fingers.value(params["ad"], "") == pytest.approx(1.5e-12)
    assert merge_fingers.value(params["as"], "") == pytest.approx(0.9e-12)
    assert merge_fingers.value(params["pd"], "") == pytest.approx(9e-6)
    assert merge_fingers.value(params["ps"], "") == pytest.approx(6e-6)


def test_distinct_instances_kept():
    text, _, _ = known()
    rows = instances(text)
    assert set(rows) == {"X0", "X3", "X4", "X5", "X6", "XR0"}
    assert "X1" not in rows and "X2" not in rows
    assert rows["X4"][0][4] == "sg13_hv_nmos"
    assert rows["X3"][1]["ng"] == "1"


def test_other_elements_unchanged():
    text, _, _ = known()
    lines = text.splitlines()
    assert "XR0 A B rppd w=0.5u l=2u" in lines
    assert "C0 A B 1e-15" in lines
    assert "C1 G VSS 2.5e-16" in lines
    assert lines[-1] == ".ends pair"


def test_garbled_fails(tmp_path, capsys):
    with open(f"{CASES}/merge_fingers_garbled.spice") as handle:
        with pytest.raises(merge_fingers.NetlistError, match="4 nets"):
            merge_fingers.merge(handle.read(), "garbled")
    code = merge_fingers.main([f"{CASES}/merge_fingers_garbled.spice", "-o", str(tmp_path / "out.spice")])
    assert code == 1
    assert "merge_fingers_garbled.spice:5" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("change", [
    (".ends pair\n", ""),
    ("w=2u l=2u", "w=2x5 l=2u"),
    ("X6 A G B VSS", "?6 A G B VSS"),
    ("X5 A G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=1u",
     "X5 A G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u"),
])
def test_broken_variants_fail(change):
    with open(f"{CASES}/merge_fingers.spice") as handle:
        text = handle.read()
    assert change[0] in text
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text.replace(*change), "broken")
