# ==========================================================================
#  offset.py   latch trip points after the trim
# ==========================================================================

import numpy as np

from measure.wave import MeasureError, ready_time, run, supply


def trip_point(levels, decisions):
    """The bitline level at which a column's latch turns, from reads at several precharge levels.

    A decision of 1 means the latch found RBL below its tap. The trip lies between the highest
    level read as 1 and the lowest level read as 0; a column that never turned is out of range.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    ones, zeros = levels[decisions], levels[~decisions]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasureError(f"the latch did not turn between {levels.min() * 1e3:.1f} and {levels.max() * 1e3:.1f} mV")
    below, above = float(ones.max()), float(zeros.min())
    if below > above:
        raise MeasureError(f"read as 1 at {below * 1e3:.2f} mV but as 0 at {above * 1e3:.2f} mV")
    return (below + above) / 2


def analyse(waves, case):
    vdd = supply(waves)
    half = vdd / 2
    period = case["period_ns"] * 1e-9
    start = case["measure_start_ns"] * 1e-9
    ready_time(waves, half, start, "the measuring reads")
    edges = waves.crossings("rclk", half, "rise", start=start)[: case["reads"]]
    if len(edges) < case["reads"]:
        raise MeasureError(f"{len(edges)} measuring reads, {case['reads']} expected")
    strobes = np.array([waves.crossings("sae", half, "rise", start=edge, stop=edge + period)[0] for edge in edges])
    middle = np.mean((waves.at("t7", strobes) + waves.at("t8", strobes)) / 2)

    figures = {}
    residual, raw = [], []
    for column in range(8):
        levels = waves.at(f"vpre{column}", strobes)
        decisions = waves.at(f"d{column}", edges + period / 2) > half
        trip = trip_point(levels, decisions)
        tap = float(np.mean(waves.at(f"tap{column}", strobes)))
        residual.append(trip - middle)
        raw.append(trip - tap)
        figures[f"residual{column}_mv"] = residual[-1] * 1e3
        figures[f"raw{column}_mv"] = raw[-1] * 1e3
    figures["residual_worst_mv"] = max(abs(value) for value in residual) * 1e3
    figures["raw_worst_mv"] = max(abs(value) for value in raw) * 1e3
    figures["tm_v"] = float(middle)
    return figures


if __name__ == "__main__":
    run("offset.py", analyse)
