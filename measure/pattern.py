# ==========================================================================
#  pattern.py   one-hot and one-cold codes read back
# ==========================================================================

from measure.gray import to_binary
from measure.wave import MeasureError, reads, ready_time, run, supply


def analyse(waves, case):
    vdd = supply(waves)
    half = vdd / 2
    ready = ready_time(waves, half)
    back = [read for read in reads(waves, case["period_ns"] * 1e-9, ready, half)
            if read["edge"] >= case["readback_start_ns"] * 1e-9]
    stored = {read["word"]: read["value"] for read in back}
    missing = sorted(set(range(16)) - set(stored))
    if missing:
        raise MeasureError(f"words {missing} were not read back")
    errors = sum(bin(stored[word] ^ to_binary(gray)).count("1") for word, gray in enumerate(case["capture_gray"]))
    return {"bit_errors": errors}


if __name__ == "__main__":
    run("pattern.py", analyse)
