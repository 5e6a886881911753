"""Known answers for the README's CPU table, on run folders made here with set file times."""

import os

import pytest

from simtrode import cpu_table


def run_folder(root, path, start, end, copied=None, deck="run.sp", log="run.log"):
    folder = root.joinpath(*path.split("/"))
    folder.mkdir(parents=True)
    for name, when in ((deck, start), (log, end)):
        (folder / name).write_text("")
        os.utime(folder / name, (when, when))
    if copied is not None:
        (folder / "cosim1").write_text("")
        os.utime(folder / "cosim1", (copied, copied))


def test_sums_runs_by_bench_and_fault(tmp_path):
    run_folder(tmp_path, "simtrode/spec/trim/tt_sample_1", 1000, 1060, copied=10)
    run_folder(tmp_path, "simtrode/spec/trim/tt_sample_2", 1000, 1120)
    run_folder(tmp_path, "simtrode/spec/model/tt", 0, 30, deck="command.log.cmd", log="command.log")
    run_folder(tmp_path, "simtrode/faults/doubled_dac_unit/run/spec/model/tt", 0, 60,
               deck="command.log.cmd", log="command.log")
    # a fault's own log above its copy is no run
    (tmp_path / "simtrode/faults/doubled_dac_unit/run.log").write_text("")
    lines = cpu_table.table(tmp_path).splitlines()
    assert lines[2:] == ["| trim | 2 | 3.0 |", "| fault doubled_dac_unit | 1 | 1.0 |",
                         "| model | 1 | 0.5 |", "| all benches | | 4.5 |"]


def test_empty_or_unreadable_runs_fail(tmp_path):
    with pytest.raises(cpu_table.TableError, match="no run folders"):
        cpu_table.table(tmp_path)
    folder = tmp_path / "simtrode/spec/trim/tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    with pytest.raises(cpu_table.TableError, match="neither run.sp"):
        cpu_table.table(tmp_path)
