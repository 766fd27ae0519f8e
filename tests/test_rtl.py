# ==========================================================================
#  test_rtl.py   Icarus testbenches of the trim search and models
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEARCH = ROOT / "rtl" / "dg_trim.sv"
COSIM = ROOT / "rtl" / "dg_trim_cosim.sv"
MODELS = [ROOT / "model" / "dg_ladder_model.sv", ROOT / "model" / "dg_latch_model.sv"]
BENCHES = {
    "tb_trim_reset":  [SEARCH, COSIM],
    "tb_trim_search": [SEARCH],
    "tb_trim_timing": [SEARCH],
    "tb_trim_logic":  [SEARCH, *MODELS],
    "tb_model_parts": MODELS,
}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def compile_sources(sources, output):
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(output), *map(str, sources)],
        capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    return log


@pytest.mark.parametrize("bench", BENCHES)
def test_bench(bench, tmp_path):
    image = tmp_path / f"{bench}.vvp"
    compile_sources([*BENCHES[bench], ROOT / "tests" / "rtl" / f"{bench}.sv"], image)
    result = subprocess.run([tool("vvp"), "-n", str(image)],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "FAIL" not in log, log
    assert "ERROR" not in log, log
    assert f"PASS {bench}" in log.splitlines(), log


def test_cosim_wrapper_builds(tmp_path):
    image = tmp_path / "dg_trim.vvp"
    log = compile_sources([SEARCH, COSIM], image)
    assert image.is_file(), log
