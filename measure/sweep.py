# ==========================================================================
#  sweep.py   capture sweep figures of every word
# ==========================================================================

from measure.capture import GRAY_BUS, analyse as capture
from measure.gray import to_binary
from measure.wave import MeasureError, bus, ready_time, run, supply


def analyse(waves, case):
    figures = capture(waves, case)
    half = supply(waves) / 2
    ready = ready_time(waves, half)

    # the count at each event, the G edge that began it, and what the word stored
    for word in range(16):
        event = float(waves.crossings(f"evt{word}", half, "rise", start=ready)[0])
        count = to_binary(int(bus(waves, GRAY_BUS, event, half)[0]))
        edges = [float(each[-1]) for each in
                 (waves.crossings(name, half, "both", stop=event) for name in GRAY_BUS) if len(each)]
        if not edges:
            raise MeasureError(f"the counter never moved before the event of word {word}")
        figures[f"word{word}_event_ns"] = event * 1e9
        figures[f"word{word}_phase_ns"] = (event - max(edges)) * 1e9
        figures[f"word{word}_count"] = count
        figures[f"word{word}_stored"] = (count + figures[f"word{word}_error"]) % 256
    return figures


if __name__ == "__main__":
    run("sweep.py", analyse)
