# ==========================================================================
#  power.py   active supply power and VDDP droop
# ==========================================================================

import numpy as np

from measure.wave import MeasureError, ready_time, run, supply


def analyse(waves, case):
    vdd = supply(waves)
    half = vdd / 2
    start = case["window_start_ns"] * 1e-9
    stop = start + case["window_ns"] * 1e-9
    ready_time(waves, half, start, "the power window")
    clocks = waves.crossings("rclk", half, "rise", start=start)
    if stop > waves.time[-1]:
        raise MeasureError("the run ends before the power window does")

    power = waves.mean(waves["vdd"] * -waves["i(vdd)"], start, stop)

    # droop against the level VDDP holds just before each read
    droop = 0.0
    for edge in clocks[(clocks >= start) & (clocks + 10e-9 <= stop)]:
        before = float(waves.at("vddp", edge - 0.2e-9))
        inside = (waves.time >= edge) & (waves.time <= edge + 10e-9)
        droop = max(droop, before - float(np.min(waves["vddp"][inside])))
    return {"active_uw": power * 1e6, "droop_mv": droop * 1e3}


if __name__ == "__main__":
    run("power.py", analyse)
