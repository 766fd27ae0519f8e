# ==========================================================================
#  test_logic_bench.py   log parsing of the logic command bench
# ==========================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cmd" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def logic_log(failures, verdict=None):
    verdict = verdict or ("PASS" if failures == 0 else "FAIL")
    return ("FAIL: column 3 offset 12.00 mV code 5 expected 6 at 1705.00 ns\n"
            "wake-ups 104, codes judged 872, 131 past the upper end, 157 past the lower end\n"
            f"wrong codes {failures}, READY errors 0, CAL errors 0, bench errors 0\n"
            f"failures = {failures}\n"
            f"{verdict} tb_trim_logic\n"
            "tests/rtl/tb_trim_logic.sv:457: $finish called at 109620000 (1ps)\n")


def reset_log(unknown, failures, verdict=None):
    verdict = verdict or ("PASS" if unknown == 0 and failures == 0 else "FAIL")
    return (f"unknown_outputs = {unknown}\n"
            f"failures = {failures}\n"
            f"{verdict} tb_trim_reset\n")


# --------------------------------------------------------------------------
#  Counts
# --------------------------------------------------------------------------

def test_count_read_from_its_own_line():
    assert logic.read_count(logic_log(7), "failures") == 7
    assert logic.read_count("unknown_outputs = 12\nfailures = 0\n", "unknown_outputs") == 12


@pytest.mark.parametrize("text", ["", "wrong codes 3\n", "failures: 3\n", "logic.failures = 3\n"])
def test_missing_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_count(text, "failures")


@pytest.mark.parametrize("value", ["three", "-1", "1.5", "2 3", "nan"])
def test_garbled_count_fails(value):
    with pytest.raises(logic.BenchError):
        logic.read_count(f"failures = {value}\n", "failures")


def test_repeated_count_fails():
    with pytest.raises(logic.BenchError):
        logic.read_count("failures = 0\nfailures = 0\n", "failures")


# --------------------------------------------------------------------------
#  Figures of the two benches
# --------------------------------------------------------------------------

def test_figures_come_from_their_own_bench():
    values, reset_failures = logic.figures(logic_log(5), reset_log(2, 0))
    assert values == {"failures": 5, "unknown_outputs": 2}
    assert reset_failures == 0

    values, reset_failures = logic.figures(logic_log(0), reset_log(0, 3))
    assert values == {"failures": 0, "unknown_outputs": 0}
    assert reset_failures == 3


def test_swapped_logs_fail():
    with pytest.raises(logic.BenchError):
        logic.figures(reset_log(0, 0), logic_log(0))


@pytest.mark.parametrize("log", [
    logic_log(4, verdict="PASS"),
    logic_log(0, verdict="FAIL"),
    logic_log(0).replace("PASS tb_trim_logic\n", ""),
    logic_log(0) + "PASS tb_trim_logic\n",
])
def test_count_against_verdict_fails(log):
    with pytest.raises(logic.BenchError):
        logic.figures(log, reset_log(0, 0))


def test_reset_count_against_verdict_fails():
    with pytest.raises(logic.BenchError):
        logic.figures(logic_log(0), reset_log(1, 0, verdict="PASS"))


# --------------------------------------------------------------------------
#  Command
# --------------------------------------------------------------------------

def run_script(environment):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          cwd=ROOT, env=environment)


def test_command_prints_both_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = run_script(dict(os.environ))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert (tmp_path / "tb_trim_logic.log").is_file()


def test_command_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = run_script(dict(os.environ))
    assert result.returncode != 0
    assert result.stdout == ""


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (; endmodule\n")
    with pytest.raises(logic.BenchError, match="did not compile"):
        logic.simulate("broken", [broken], tmp_path)
