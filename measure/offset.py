# ==========================================================================
#  offset.py   latch trip points after the trim
# ==========================================================================

import numpy as np

from measure.wave import MeasureError, ready_time, run, supply

SUPPLY_TOLERANCE = 0.01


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


def check_supply(waves, level, start, stop, what):
    """VDD must hold the case's level, within 1 %, from start until just before stop."""
    inside = (waves.time >= start) & (waves.time < stop)
    if not np.any(inside):
        raise MeasureError(f"no samples while {what}")
    values = waves["vdd"][inside]
    if np.any(np.abs(values - level) > SUPPLY_TOLERANCE * level):
        raise MeasureError(f"VDD left {level:.3f} V while {what} ({values.min():.3f} to {values.max():.3f} V)")


def analyse(waves, case):
    period = case["period_ns"] * 1e-9
    start = case["measure_start_ns"] * 1e-9

    # supply of the measuring reads, and of the search before a step
    if "supply_step_ns" in case:
        step = case["supply_step_ns"] * 1e-9
        check_supply(waves, case["supply_trim_v"], 0.5 * step, step, "the trim ran")
        check_supply(waves, case["supply_read_v"], start, np.inf, "the reads ran")
        vdd = case["supply_read_v"]
        ready_time(waves, case["supply_trim_v"] / 2, step, "the supply step")
    else:
        vdd = supply(waves)
    half = vdd / 2
    ready_time(waves, half, start, "the measuring reads")

    edges = waves.crossings("rclk", half, "rise", start=start)[: case["reads"]]
    if len(edges) < case["reads"]:
        raise MeasureError(f"{len(edges)} measuring reads, {case['reads']} expected")
    for edge in edges:
        if len(waves.crossings("sae", half, "rise", start=edge, stop=edge + period)) == 0:
            raise MeasureError(f"no SAE after the read at {edge * 1e9:.1f} ns")

    # The precharge level and TM are taken at the clock edge, before the read
    # pulse draws on VDDP. VPRE follows VDDP, so by SAE it has dropped with
    # the supply while RBL, floating since the precharge turned off, has not.
    middle = float(np.mean((waves.at("t7", edges) + waves.at("t8", edges)) / 2))

    figures = {}
    residual, raw = [], []
    for column in range(8):
        levels = waves.at(f"vpre{column}", edges)
        decisions = waves.at(f"d{column}", edges + period / 2) > half
        trip = trip_point(levels, decisions)
        tap = float(np.mean(waves.at(f"tap{column}", edges)))
        residual.append(trip - middle)
        raw.append(trip - tap)
        figures[f"residual{column}_mv"] = residual[-1] * 1e3
        figures[f"raw{column}_mv"] = raw[-1] * 1e3
    figures["residual_worst_mv"] = max(abs(value) for value in residual) * 1e3
    figures["raw_worst_mv"] = max(abs(value) for value in raw) * 1e3
    figures["tm_v"] = middle
    return figures


if __name__ == "__main__":
    run("offset.py", analyse)
