# ==========================================================================
#  test_bench_times.py   minutes of the runs in a signoff output folder
# ==========================================================================

import os

import pytest

from measure.bench_times import TimesError, main, runs_of, table


def make_run(root, group, corner, start, stop):
    folder = root / group / corner
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (stop, stop))


def test_minutes_by_bench(tmp_path):
    make_run(tmp_path, "spec/capture", "tt", 1000, 1000 + 600)
    make_run(tmp_path, "spec/capture", "ss", 1000, 1000 + 720)
    make_run(tmp_path, "spec/arm", "ff", 1000, 1000 + 120)
    rows, total = table(runs_of(tmp_path))
    assert rows[0] == ("spec/capture", 2, 10.0, 12.0, 22.0)
    assert rows[1] == ("spec/arm", 1, 2.0, 2.0, 2.0)
    assert total == pytest.approx(24.0)


def test_run_without_log_fails(tmp_path):
    folder = tmp_path / "spec" / "read" / "ss"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(TimesError, match="without run.log"):
        runs_of(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path, capsys):
    with pytest.raises(TimesError, match="no run folders"):
        runs_of(tmp_path)
    assert main(["bench_times.py", str(tmp_path / "absent")]) == 1
    assert "no such folder" in capsys.readouterr().err
