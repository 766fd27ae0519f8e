#!/usr/bin/env python3
# ==========================================================================
#  logic.py   Icarus benches of the trim logic
# ==========================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

SEARCH  = "rtl/dg_trim.sv"
COSIM   = "rtl/dg_trim_cosim.sv"
LADDER  = "model/dg_ladder_model.sv"
LATCH   = "model/dg_latch_model.sv"

BENCHES = {
    "tb_trim_logic": [SEARCH, LADDER, LATCH, "tests/rtl/tb_trim_logic.sv"],
    "tb_trim_reset": [SEARCH, COSIM, "tests/rtl/tb_trim_reset.sv"],
}


class BenchError(Exception):
    pass


# --------------------------------------------------------------------------
#  Log parsing
# --------------------------------------------------------------------------

def read_count(log, name):
    """The one count that a bench prints as 'name = N'."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S.*?)\s*$")
    values = [match.group(1) for line in log.splitlines() if (match := pattern.match(line))]
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"'{name}' printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def passed(log, bench):
    """The bench's closing verdict, which also shows that it ran to the end."""
    verdicts = [line for line in log.splitlines() if line in (f"PASS {bench}", f"FAIL {bench}")]
    if len(verdicts) != 1:
        raise BenchError(f"{bench} printed {len(verdicts)} verdict lines, 1 expected")
    return verdicts[0].startswith("PASS")


def figures(logic_log, reset_log):
    """The two figures of the command bench, and the reset test's own state failures.

    Each count must agree with its bench's verdict, so a half-written or
    swapped log fails here instead of passing with a zero.
    """
    failures = read_count(logic_log, "failures")
    if passed(logic_log, "tb_trim_logic") != (failures == 0):
        raise BenchError(f"tb_trim_logic counts {failures} failures against its verdict")

    unknown = read_count(reset_log, "unknown_outputs")
    reset_failures = read_count(reset_log, "failures")
    if passed(reset_log, "tb_trim_reset") != (unknown == 0 and reset_failures == 0):
        raise BenchError(f"tb_trim_reset counts {unknown} unknown outputs and "
                         f"{reset_failures} failures against its verdict")

    return {"failures": failures, "unknown_outputs": unknown}, reset_failures


# --------------------------------------------------------------------------
#  Simulation
# --------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def simulate(bench, sources, folder):
    """Compile and run one bench in folder; its log, or a BenchError."""
    image = folder / f"{bench}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    compile_log = compiled.stdout + compiled.stderr
    (folder / f"{bench}.compile.log").write_text(compile_log)
    if compiled.returncode != 0 or "error" in compile_log.lower() or not image.is_file():
        raise BenchError(f"{bench} did not compile:\n{compile_log}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{bench}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"{bench} stopped with exit status {ran.returncode}")
    return log


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        if not folder.is_dir():
            raise BenchError(f"{folder} is not a folder")

        logs = {bench: simulate(bench, [ROOT / source for source in sources], folder)
                for bench, sources in BENCHES.items()}
        values, reset_failures = figures(logs["tb_trim_logic"], logs["tb_trim_reset"])
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")

    # No row judges the reset values themselves, so a wrong reset state
    # fails the command instead of passing unseen.
    if reset_failures:
        print(f"logic bench failed: tb_trim_reset found {reset_failures} outputs off their "
              "reset state", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
