# ==========================================================================
#  wake.py   wake-up time, release level, retention and trim codes
# ==========================================================================

import numpy as np

from measure.gray import signed_error, to_binary
from measure.wave import MeasureError, bus, reads, run, supply

GRAY_BUS = tuple(f"g{bit}" for bit in range(8))
DATA = tuple(f"q{bit}" for bit in range(8))
GATE_DELAY = 1e-9        # Q may follow EN falling this late, through its output gate


def wake_ups(waves, half):
    """Each EN rise with the READY rise that follows it before EN falls again."""
    rises = waves.crossings("en", half, "rise")
    falls = waves.crossings("en", half, "fall")
    ready = waves.crossings("ready", half, "rise")
    pairs = []
    for rise in rises:
        later_fall = falls[falls > rise]
        end = later_fall[0] if len(later_fall) else waves.time[-1]
        done = ready[(ready > rise) & (ready < end)]
        pairs.append((float(rise), float(done[0]) if len(done) else None, float(end)))
    return pairs


def analyse(waves, case):
    vdd = supply(waves)
    half = vdd / 2
    period = case["period_ns"] * 1e-9

    # wake-up times
    pairs = wake_ups(waves, half)
    complete = [(rise, done) for rise, done, _ in pairs if done is not None]
    if len(complete) < case["full_wake_ups"]:
        raise MeasureError(f"{len(complete)} wake-ups reached READY, {case['full_wake_ups']} expected")
    ready_ns = max(done - rise for rise, done in complete) * 1e9

    # supply at every release of ISO and RESET_N
    releases = np.concatenate([waves.crossings("iso", half, "fall"), waves.crossings("reset_n", half, "rise")])
    if len(releases) < 2 * case["releases"]:
        raise MeasureError(f"{len(releases)} releases seen, {2 * case['releases']} expected")
    release_pct = float(np.min(waves.at("vddp", releases) / waves.at("vdd", releases))) * 100

    # Q held low from EN falling to the first read after READY
    q_violations = 0
    falls = waves.crossings("en", half, "fall")
    clocks = waves.crossings("rclk", half, "rise")
    for start in [0.0] + [float(fall) + GATE_DELAY for fall in falls]:
        later = [done for rise, done in complete if rise >= start]
        if not later:
            stop = waves.time[-1]
        else:
            after = clocks[clocks > later[0]]
            stop = after[0] if len(after) else waves.time[-1]
        grid = np.arange(start, stop, 0.1e-9)
        if len(grid) and np.any(bus(waves, DATA, grid, half)):
            q_violations += 1

    # retention, and the events: one writes only if READY was high when it came
    events = {}
    for item in case["events"]:
        edges = waves.crossings(f"evt{item['word']}", half, "rise")
        if len(edges) == 0:
            raise MeasureError(f"word {item['word']} has no event")
        events[item["word"]] = (float(edges[0]), bool(waves.at("ready", edges[0]) > half))
    checked = wrong = 0
    worst_capture = 0
    for rise, done in complete:
        end = [stop for start, ready, stop in pairs if start == rise][0]
        for read in reads(waves, period, done, half):
            if read["sample"] >= end:
                break
            word = read["word"]
            expected = to_binary(case["preload_gray"][word])
            if word in events and events[word][1] and read["edge"] > events[word][0]:
                count = to_binary(int(bus(waves, GRAY_BUS, events[word][0], half)[0]))
                worst_capture = max(worst_capture, abs(signed_error(read["value"], count)))
                checked += 1
                continue
            checked += 1
            wrong += read["value"] != expected
    for word, (when, writes) in events.items():
        if writes and not any(read["word"] == word and read["edge"] > when
                              for _, done in complete for read in reads(waves, period, done, half)):
            raise MeasureError(f"word {word} was written at {when * 1e9:.1f} ns and never read after")
    if checked < case["min_reads"]:
        raise MeasureError(f"{checked} reads checked, {case['min_reads']} expected")

    figures = {"ready_ns": ready_ns, "release_vddp_pct": release_pct, "q_low_violations": q_violations,
               "pattern_errors": wrong, "event_error_counts": worst_capture, "reads_checked": checked,
               "wake_ups": len(complete)}
    codes = bus(waves, [f"c{bit}" for bit in range(32)], waves.time[-1], half)[0]
    for column in range(8):
        figures[f"code{column}"] = int(codes >> (4 * column)) & 15
    return figures


if __name__ == "__main__":
    run("wake.py", analyse)
