# ==========================================================================
#  pdown.py   asleep supply current and retention
# ==========================================================================

import numpy as np

from measure.wave import MeasureError, run, supply


def analyse(waves, case):
    vdd = supply(waves)
    low = waves.crossings("vddp", 0.1, "fall")
    start = float(waves.time[0]) if waves["vddp"][0] < 0.1 else (float(low[0]) if len(low) else None)
    if start is None:
        raise MeasureError("VDDP never fell below 0.1 V")
    stop = start + case["window_ns"] * 1e-9
    if stop > waves.time[-1]:
        raise MeasureError("the run ends before the averaging window does")
    if np.any(waves["vddp"][(waves.time >= start) & (waves.time <= stop)] > 0.1):
        raise MeasureError("VDDP rose above 0.1 V inside the window")

    # ngspice gives a source's current flowing into its positive node
    current = -waves["i(vdd)"]
    idd = waves.mean(current, start, stop)
    if idd <= 0:
        raise MeasureError(f"the asleep supply current came out at {idd * 1e9:.1f} nA")

    # every storage node on its rail at the end, as preloaded
    off_rail = 0
    for word, gray in enumerate(case["preload_gray"]):
        for column in range(8):
            bit = gray >> column & 1
            q = waves[f"xdut.xcore.xcol{column}.s{word}"][-1]
            qb = waves[f"xdut.xcore.xcol{column}.sb{word}"][-1]
            high, low_node = (q, qb) if bit else (qb, q)
            off_rail += high < 0.9 * vdd or low_node > 0.1 * vdd
    return {"idd_na": idd * 1e9, "retention_errors": int(off_rail)}


if __name__ == "__main__":
    run("pdown.py", analyse)
