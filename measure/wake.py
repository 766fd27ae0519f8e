# ==========================================================================
#  wake.py   wake-up time, release level, retention and trim codes
# ==========================================================================

import numpy as np

from measure.gray import signed_error, to_binary
from measure.wave import MeasureError, bus, reads, run, supply

GRAY_BUS = tuple(f"g{bit}" for bit in range(8))
DATA = tuple(f"q{bit}" for bit in range(8))
GATE_DELAY = 1e-9        # Q may follow EN falling this late, through its output gate
RESET_LAG = 2e-9         # RESET_N may still fall this long after a short EN low pulse ends


def low_pulses(waves, half):
    """Each EN low interval as (fall, rise, down): down when RESET_N fell, so the macro powered down."""
    rises = waves.crossings("en", half, "rise")
    resets = waves.crossings("reset_n", half, "fall")
    pulses = []
    for fall in waves.crossings("en", half, "fall"):
        later = rises[rises > fall]
        rise = float(later[0]) if len(later) else float(waves.time[-1])
        down = bool(np.any((resets >= fall) & (resets <= rise + RESET_LAG)))
        pulses.append((float(fall), rise, down))
    return pulses


def wake_ups(waves, half, pulses):
    """Each wake-up as (EN rise, READY rise or None, end): the first EN rise and every rise after a power-down.

    A short EN low pulse that left RESET_N high belongs to the wake-up around it.
    """
    rises = waves.crossings("en", half, "rise")
    if len(rises) == 0:
        raise MeasureError("EN never rose")
    starts = [float(rises[0])] + [rise for _, rise, down in pulses if down and rise < waves.time[-1]]
    downs = [fall for fall, _, down in pulses if down]
    ready = waves.crossings("ready", half, "rise")
    found = []
    for start in starts:
        later = [fall for fall in downs if fall > start]
        end = later[0] if later else float(waves.time[-1])
        done = ready[(ready > start) & (ready < end)]
        found.append((start, float(done[0]) if len(done) else None, end))
    return found


def analyse(waves, case):
    vdd = supply(waves)
    half = vdd / 2
    period = case["period_ns"] * 1e-9

    # wake-up times
    pulses = low_pulses(waves, half)
    pairs = wake_ups(waves, half, pulses)
    complete = [(rise, done) for rise, done, _ in pairs if done is not None]
    if len(complete) < case["full_wake_ups"]:
        raise MeasureError(f"{len(complete)} wake-ups reached READY, {case['full_wake_ups']} expected")
    ready_ns = max(done - rise for rise, done in complete) * 1e9

    # supply at every release of ISO and RESET_N
    releases = np.concatenate([waves.crossings("iso", half, "fall"), waves.crossings("reset_n", half, "rise")])
    if len(releases) < 2 * case["releases"]:
        raise MeasureError(f"{len(releases)} releases seen, {2 * case['releases']} expected")
    release_pct = float(np.min(waves.at("vddp", releases) / waves.at("vdd", releases))) * 100

    # Q low while EN is low, and after a power-down until the first read after READY
    clocks = waves.crossings("rclk", half, "rise")

    def first_read_after(start):
        later = [done for rise, done in complete if rise >= start]
        if not later:
            return waves.time[-1]
        after = clocks[clocks > later[0]]
        return after[0] if len(after) else waves.time[-1]

    windows = [(0.0, first_read_after(0.0))]
    for fall, rise, down in pulses:
        windows.append((fall + GATE_DELAY, first_read_after(rise) if down else rise))
    q_violations = 0
    for start, stop in windows:
        grid = np.arange(start, stop, 0.1e-9)
        if len(grid) and np.any(bus(waves, DATA, grid, half)):
            q_violations += 1
    kept = [(fall, rise) for fall, rise, down in pulses if not down]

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
            if any(low <= read["sample"] <= high + GATE_DELAY for low, high in kept):
                continue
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
               "wake_ups": len(complete), "short_pulses": len(kept)}
    codes = bus(waves, [f"c{bit}" for bit in range(32)], waves.time[-1], half)[0]
    for column in range(8):
        figures[f"code{column}"] = int(codes >> (4 * column)) & 15
    return figures


if __name__ == "__main__":
    run("wake.py", analyse)
