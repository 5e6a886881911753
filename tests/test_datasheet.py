from pathlib import Path

import pytest

from simtrode import datasheet
from simtrode.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_table_rows():
    text = datasheet.table([(CASES / "config.toml", CASES / "run")], "abc1234",
                           "config:spec:leak   0.3 uA at fast\n")
    lines = text.splitlines()
    assert len(lines) == 5
    gain, leak, spare = lines[2:]
    assert "| gain error | % | -0.5 | 0.3 | 0.9 | ≥ -1, ≤ 1 | pass | tt, slow, 2 mismatch samples each |" in gain
    assert "| leakage | uA | 0.05 | 0.05 | 0.3 | ≤ 0.1 | not met, pending | tt, fast, vstim=3.6 |" in leak
    assert "| reported figure | V | | | | reported | not run |" in spare
    assert gain.endswith("| extracted (capacitance only): stage; schematic: bias | amp, abc1234 |")


def test_missing_run():
    with pytest.raises(MeasureError):
        datasheet.table([(CASES / "config.toml", CASES / "nothing")], "abc1234", "")


def test_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n")
    assert datasheet.main(["datasheet", str(sheet), "abc1234", str(CASES / "config.toml"), str(CASES / "run")]) == 0
    text = sheet.read_text()
    assert "old" not in text and text.startswith("head\n") and text.endswith("tail\n")
    sheet.write_text("no markers\n")
    assert datasheet.main(["datasheet", str(sheet), "abc1234", str(CASES / "config.toml"), str(CASES / "run")]) == 1
