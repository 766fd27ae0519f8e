# ==========================================================================
#  arm.py   writes around READY and sixteen at once, on storage nodes
# ==========================================================================

import numpy as np

from measure.gray import signed_error, to_binary
from measure.wave import MeasureError, bus, ready_time, run, supply

GRAY_BUS = tuple(f"g{bit}" for bit in range(8))
OFF_RAIL = 128           # a word with a cell off its rail reads as the largest error there is
KEPT, CAPTURED, FAILED = 0, 1, -1
TOLERANCE = 0.02e-9      # slack on the offset coverage, for the interpolated crossings


def stored_gray(waves, case, word, when, vdd):
    """Gray code held by a word at one time, or None when any cell is off its rail."""
    low, high = case["rail"] * vdd, (1 - case["rail"]) * vdd
    code = 0
    for column in range(8):
        q = float(waves.at(case["storage"].format(column=column, word=word, side="s"), when))
        qb = float(waves.at(case["storage"].format(column=column, word=word, side="sb"), when))
        if q > high and qb < low:
            code |= 1 << column
        elif not (q < low and qb > high):
            return None
    return code


def count_at(waves, when, half):
    return to_binary(int(bus(waves, GRAY_BUS, when, half)[0]))


def check_cover(offsets, cover, step):
    """The offsets must reach both ends of the cover and leave no gap wider than step inside it."""
    low, high = cover
    ordered = sorted(offsets)
    if ordered[0] > low + TOLERANCE or ordered[-1] < high - TOLERANCE:
        raise MeasureError(f"event offsets {ordered[0] * 1e9:.2f} to {ordered[-1] * 1e9:.2f} ns "
                           f"do not cover {low * 1e9:g} to {high * 1e9:g} ns")
    for before, after in zip(ordered, ordered[1:]):
        if after > low and before < high and after - before > step + TOLERANCE:
            raise MeasureError(f"event offsets leave a gap from {before * 1e9:.2f} to {after * 1e9:.2f} ns")


def analyse(waves, case):
    vdd = supply(waves)
    half = vdd / 2
    ready = ready_time(waves, half)
    wave = case["wave_ns"] * 1e-9
    before_wave = case["before_wave_ns"] * 1e-9
    stop = case["stop_ns"] * 1e-9
    if waves.time[-1] < stop - 1e-12:
        raise MeasureError(f"the run ended at {waves.time[-1] * 1e9:.1f} ns, before {case['stop_ns']} ns")

    # stepped events, judged before the wavefront
    events, offsets, figures = {}, {}, {}
    corrupt = missed = 0
    for item in case["steps"]:
        word = item["word"]
        edges = waves.crossings(f"evt{word}", half, "rise", stop=before_wave)
        if len(edges) != 1:
            raise MeasureError(f"word {word} has {len(edges)} stepped events, 1 expected")
        event = float(edges[0])
        offsets[word] = event - ready
        held = stored_gray(waves, case, word, before_wave, vdd)
        if held is None:
            corrupt += 1
            outcome = FAILED
        elif held == case["preload_gray"][word]:
            missed += offsets[word] > 0
            outcome = FAILED if offsets[word] > 0 else KEPT
        elif abs(signed_error(to_binary(held), count_at(waves, event, half))) <= 1:
            outcome = CAPTURED
        else:
            corrupt += 1
            outcome = FAILED
        events[word] = event
        figures[f"word{word}_offset_ns"] = offsets[word] * 1e9
        figures[f"word{word}_outcome"] = outcome
    check_cover(list(offsets.values()), [value * 1e-9 for value in case["cover_ns"]], case["step_ns"] * 1e-9)

    # sixteen events at once, judged at the end
    worst = 0
    for word in range(16):
        edges = waves.crossings(f"evt{word}", half, "rise", start=before_wave)
        if len(edges) != 1 or abs(edges[0] - wave) > 1e-9:
            raise MeasureError(f"word {word} has no event at the wavefront")
        held = stored_gray(waves, case, word, stop, vdd)
        error = OFF_RAIL if held is None else abs(signed_error(to_binary(held), count_at(waves, edges[0], half)))
        worst = max(worst, error)

    # order of ARM and READY, and wordline pulses that stopped short of the rail
    arm_top = waves.crossings("arm", 0.9 * vdd, "rise")
    arm_half = waves.crossings("arm", half, "rise")
    rdyi = waves.crossings("rdyi", half, "rise")
    if len(arm_top) == 0 or len(arm_half) == 0 or len(rdyi) == 0:
        raise MeasureError("ARM or RDYI never rose")
    runts = 0
    for word in range(16):
        line = waves[f"xcore.wwl{word}"]
        peaks = [line[(waves.time >= start) & (waves.time < end)].max()
                 for start, end in ((min(events.values()) - 0.5e-9, before_wave), (before_wave, stop))]
        runts += sum(0.1 * vdd < peak < 0.9 * vdd for peak in peaks)

    # VDDP under the sixteen writes, against its level just before them
    before = waves.mean(waves["vddp"], before_wave, wave)
    inside = (waves.time >= wave) & (waves.time <= stop)
    droop = before - float(waves["vddp"][inside].min())

    captured = [offsets[word] for word in offsets if figures[f"word{word}_outcome"] == CAPTURED]
    if not captured:
        raise MeasureError("no stepped event was captured, so the earliest capture is undefined")
    return {"order_errors": corrupt + missed, "corrupt_words": corrupt, "missed_after_ready": missed,
            "simultaneous_error_counts": worst, "ready_after_rdyi_ns": (ready - float(rdyi[0])) * 1e9,
            "arm_lead_ns": (ready - float(arm_half[0])) * 1e9,
            "earliest_capture_ns": min(captured) * 1e9,
            "simultaneous_droop_mv": droop * 1e3,
            "arm_top_after_ready_ns": (float(arm_top[0]) - ready) * 1e9, "runt_pulses": runts,
            "first_offset_ns": min(offsets.values()) * 1e9, "last_offset_ns": max(offsets.values()) * 1e9,
            **figures}


if __name__ == "__main__":
    run("arm.py", analyse)
