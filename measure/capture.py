# ==========================================================================
#  capture.py   stored codes against the counter at each event
# ==========================================================================

from measure.gray import signed_error, to_binary
from measure.wave import MeasureError, bus, first_change, reads, ready_time, run, settle_time, supply

GRAY_BUS = tuple(f"g{bit}" for bit in range(8))
DATA = tuple(f"q{bit}" for bit in range(8))
BITLINES = tuple(f"wbl{column}" for column in range(8))


def window_share(waves, every, period, half):
    """Share of read cycles with a write-bitline edge in which one such edge lies between precharge-off and SAE."""
    moved = inside = 0
    for read in every:
        edge = read["edge"]
        opened = waves.crossings("pre_n", half, "rise", start=edge, stop=edge + period / 2)
        strobed = waves.crossings("sae", half, "rise", start=edge, stop=edge + period / 2)
        if len(opened) == 0 or len(strobed) == 0:
            raise MeasureError(f"read at {edge * 1e9:.2f} ns has no precharge-off or no SAE")
        times = [waves.crossings(name, half, "both", start=edge, stop=edge + period) for name in BITLINES]
        if not any(len(each) for each in times):
            continue
        moved += 1
        inside += any(((each >= opened[0]) & (each <= strobed[0])).any() for each in times)
    if moved == 0:
        raise MeasureError("no write bitline moved during any read")
    return 100.0 * inside / moved


def analyse(waves, case):
    vdd = supply(waves)
    half = vdd / 2
    period = case["period_ns"] * 1e-9
    ready = ready_time(waves, half)

    # count at each event
    events, counts = {}, {}
    for word in range(16):
        edges = waves.crossings(f"evt{word}", half, "rise", start=ready)
        if len(edges) == 0:
            raise MeasureError(f"word {word} has no event after READY")
        events[word] = float(edges[0])
        counts[word] = to_binary(int(bus(waves, GRAY_BUS, events[word], half)[0]))

    # reads after READY, sorted into the read-back and the reads during capture
    back_start = case["readback_start_ns"] * 1e-9
    before = case["undefined_before_ns"] * 1e-9
    after = case["undefined_after_ns"] * 1e-9
    every = reads(waves, period, ready, half)
    stored = {}
    for read in every:
        if read["edge"] >= back_start:
            stored[read["word"]] = read
    missing = sorted(set(range(16)) - set(stored))
    if missing:
        raise MeasureError(f"words {missing} were not read back")

    errors = {word: signed_error(stored[word]["value"], counts[word]) for word in range(16)}
    worst = max(abs(error) for error in errors.values())

    checked = skipped = wrong = 0
    for read in every:
        if read["edge"] >= back_start:
            continue
        word = read["word"]
        if events[word] - after <= read["edge"] <= events[word] + before:
            skipped += 1
            continue
        if read["edge"] < events[word]:
            expected = to_binary(case["preload_gray"][word])
        else:
            expected = stored[word]["value"]
        checked += 1
        wrong += read["value"] != expected

    # a last read that repeats the one before moves no bit, so it takes the slowest read-back settle
    settles = [settle_time(waves, DATA, read["edge"], read["sample"], half) - read["edge"]
               for read in every if read["edge"] >= back_start]
    last = max(stored.values(), key=lambda read: read["edge"])
    own = settle_time(waves, DATA, last["edge"], last["sample"], half) - last["edge"]
    span = last["edge"] + (own if own > 0 else max(settles)) - min(events.values())

    # Q holds its old value this long after RCLK, at the earliest. The first read after READY is left
    # out, because Q leaves its forced low level there through the output enable, not the read path.
    held = every[1:]
    changes = [first_change(waves, DATA, read["edge"], read["sample"], half) for read in held]
    changes = [when - read["edge"] for when, read in zip(changes, held) if when is not None]
    if not changes:
        raise MeasureError("Q never moved after READY")

    figures = {"error_counts": worst, "span_ns": span * 1e9, "read_errors": wrong,
               "reads_checked": checked, "reads_skipped": skipped, "q_hold_ns": min(changes) * 1e9,
               "window_share_pct": window_share(waves, every, period, half)}
    for word in range(16):
        figures[f"word{word}_error"] = errors[word]
    return figures


if __name__ == "__main__":
    run("capture.py", analyse)
