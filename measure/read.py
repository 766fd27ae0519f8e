# ==========================================================================
#  read.py   read access time and read data
# ==========================================================================

from measure.gray import to_binary
from measure.wave import MeasureError, reads, ready_time, run, settle_time, supply

DATA = tuple(f"q{bit}" for bit in range(8))


def analyse(waves, case):
    vdd = supply(waves)
    half = vdd / 2
    period = case["period_ns"] * 1e-9
    first = case["first_read_ns"] * 1e-9
    ready_time(waves, half, first - period / 2, "the first read")
    every = reads(waves, period, first - period / 2, half)
    wanted = case["reads"]
    if len(every) < len(wanted):
        raise MeasureError(f"{len(every)} reads after READY, {len(wanted)} expected")

    # every bit must sit on its expected level at the sample time
    access, errors = 0.0, 0
    for read, word in zip(every, wanted):
        if read["word"] != word:
            raise MeasureError(f"read at {read['edge'] * 1e9:.2f} ns addressed word {read['word']}, not {word}")
        expected = to_binary(case["preload_gray"][word])
        if read["value"] != expected:
            errors += 1
            access = max(access, period)
            continue
        access = max(access, settle_time(waves, DATA, read["edge"], read["sample"], half) - read["edge"])
    return {"access_ns": access * 1e9, "data_errors": errors, "reads": len(wanted)}


if __name__ == "__main__":
    run("read.py", analyse)
