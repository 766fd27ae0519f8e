# ==========================================================================
#  test_sweep.py   per-word figures of the capture sweep
# ==========================================================================

import csv

import pytest

from measure import sweep, sweep_table
from measure.wave import MeasureError

from test_capture import CROSS, scenario


def test_phase_count_and_stored_code_of_every_word():
    waves, case, events = scenario(stored_error={3: 2, 12: -1})
    figures = sweep.analyse(waves, case)
    for word, when in enumerate(events):
        count = 127 if when < CROSS else 128
        begun = CROSS - 10e-9 if when < CROSS else CROSS
        assert figures[f"word{word}_count"] == count
        assert figures[f"word{word}_phase_ns"] == pytest.approx((when - begun) * 1e9, abs=0.02)
        assert figures[f"word{word}_event_ns"] == pytest.approx(when * 1e9, abs=0.02)
    assert figures["word3_stored"] == figures["word3_count"] + 2
    assert figures["word12_stored"] == figures["word12_count"] - 1
    assert figures["word0_stored"] == figures["word0_count"]


def test_phases_of_early_and_late_words_keep_their_order():
    waves, case, events = scenario()
    figures = sweep.analyse(waves, case)
    assert figures["word0_phase_ns"] < figures["word7_phase_ns"]
    assert figures["word8_phase_ns"] < figures["word15_phase_ns"]
    assert figures["word7_phase_ns"] > figures["word8_phase_ns"]


def test_counter_that_never_moved_fails():
    waves, case, _ = scenario()
    for bit in range(8):
        waves.columns[f"g{bit}"] = waves.columns[f"g{bit}"] * 0
    with pytest.raises(MeasureError):
        sweep.analyse(waves, case)


def post_log(errors=None, drop=None):
    errors = errors or {}
    lines = ["error_counts = 1", "read_errors = 0"]
    for word in range(16):
        if word == drop:
            continue
        error = errors.get(word, 0)
        lines += [f"word{word}_event_ns = {280 + word:.3f}", f"word{word}_phase_ns = {word * 0.6:.3f}",
                  f"word{word}_count = 127", f"word{word}_stored = {(127 + error) % 256}",
                  f"word{word}_error = {error}"]
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, logs):
    tmp_path = tmp_path / "build" / "signoff" / "sweep.sim.run"
    for (bench, corner), text in logs.items():
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "post.log").write_text(text)
        (folder / "run.log").write_text("Error: no such vector\n" if text is None else "done\n")
    return tmp_path


def test_table_keeps_every_word_and_every_failed_run(tmp_path):
    folder = run_folder(tmp_path, {("sweep_burst", "tt"): post_log({4: 2, 9: -1}),
                                   ("sweep_burst", "ss"): None})
    rows = sweep_table.gather(folder)
    assert len(rows) == 17
    failed = [row for row in rows if row["corner"] == "ss"]
    assert failed[0]["result"].startswith("failed") and "no such vector" in failed[0]["result"]
    by_word = {row["word"]: row for row in rows if row["corner"] == "tt"}
    assert by_word[4]["error"] == 2 and by_word[4]["result"] == "wrong"
    assert by_word[9]["error"] == -1 and by_word[9]["result"] == "within one count"
    assert by_word[9]["stored"] == 126


def test_run_missing_a_word_counts_as_failed(tmp_path):
    folder = run_folder(tmp_path, {("sweep_counts", "ff"): post_log(drop=11)})
    rows = sweep_table.gather(folder)
    assert len(rows) == 1 and rows[0]["result"].startswith("failed")


def test_garbled_figure_line_fails(tmp_path):
    folder = run_folder(tmp_path, {("sweep_counts", "ff"): post_log() + "word3_error = lots\n"})
    with pytest.raises(sweep_table.TableError):
        sweep_table.gather(folder)


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(sweep_table.TableError):
        sweep_table.gather(tmp_path)


def test_run_folders_are_named_from_the_project(tmp_path):
    assert sweep_table.relative(sweep_table.ROOT / "build" / "signoff" / "sweep.sim.x") == "build/signoff/sweep.sim.x"
    assert sweep_table.relative(tmp_path / "clone" / "build" / "signoff" / "run") == "build/signoff/run"
    assert sweep_table.relative("build/signoff/run") == "build/signoff/run"
    with pytest.raises(sweep_table.TableError):
        sweep_table.relative(tmp_path / "elsewhere")


def test_table_header_holds_no_absolute_path(tmp_path):
    folder = run_folder(tmp_path, {("sweep_burst", "tt"): post_log()})
    table = tmp_path / "table.csv"
    sweep_table.main([str(folder), str(table), "aaaaaaa"])
    table.write_text(table.read_text().replace("from build/", f"from {tmp_path}/other/build/"))
    sweep_table.main([str(run_folder(tmp_path / "second", {("sweep_counts", "tt"): post_log()})), str(table),
                      "bbbbbbb", "--keep"])
    header = [line for line in table.read_text().splitlines() if line.startswith("#")]
    assert len(header) == 4 and not any(str(tmp_path) in line for line in header)
    assert "# sweep_burst/tt: measure/sweep_table.py from build/signoff/sweep.sim.run (commit aaaaaaa)" in header


def table_rows(table):
    return list(csv.DictReader(line for line in table.read_text().splitlines() if not line.startswith("#")))


def test_table_rows_name_their_commit_and_keep_other_runs(tmp_path):
    first = run_folder(tmp_path / "first", {("sweep_burst", "tt"): post_log(), ("sweep_counts", "tt"): None})
    table = tmp_path / "table.csv"
    sweep_table.main([str(first), str(table), "aaaaaaa"])
    second = run_folder(tmp_path / "second", {("sweep_counts", "tt"): post_log(), ("sweep_burst", "ss"): None})
    sweep_table.main([str(second), str(table), "bbbbbbb", "--keep"])
    runs = {(row["bench"], row["corner"], row["commit"]) for row in table_rows(table)}
    assert runs == {("sweep_burst", "tt", "aaaaaaa"), ("sweep_counts", "tt", "bbbbbbb"),
                    ("sweep_burst", "ss", "bbbbbbb")}
    text = table.read_text()
    assert "# sweep_burst/tt: measure/sweep_table.py from" in text and "(commit aaaaaaa)" in text
    assert "# sweep_burst/ss sweep_counts/tt: measure/sweep_table.py from" in text


def test_keep_takes_the_commit_of_a_table_without_a_commit_column(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text("# Written by measure/sweep_table.py from some/run (commit 1234567); do not edit.\n"
                     "bench,corner,word,event_ns,phase_ns,count,stored,error,read_errors,result\n"
                     "sweep_burst,tt,0,1.0,1.0,127,127,0,0,within one count\n")
    folder = run_folder(tmp_path / "run", {("sweep_burst", "ss"): post_log()})
    sweep_table.main([str(folder), str(table), "bbbbbbb", "--keep"])
    text = table.read_text()
    assert [row["commit"] for row in table_rows(table) if row["corner"] == "tt"] == ["1234567"]
    assert "# sweep_burst/tt: measure/sweep_table.py from some/run (commit 1234567)" in text


def test_keep_fails_on_rows_that_name_no_run(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text("# no source line\nbench,corner,word,event_ns,phase_ns,count,stored,error,read_errors,result,commit\n"
                     "sweep_burst,tt,0,1.0,1.0,127,127,0,0,within one count,1234567\n")
    folder = run_folder(tmp_path / "run", {("sweep_burst", "ss"): post_log()})
    with pytest.raises(sweep_table.TableError):
        sweep_table.main([str(folder), str(table), "bbbbbbb", "--keep"])
