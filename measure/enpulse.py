# ==========================================================================
#  enpulse.py   outcome of every EN low pulse on dg_power
# ==========================================================================

import sys

import numpy as np

from measure.wave import MeasureError, run, supply

LOW, HIGH = 0.1, 0.9          # logic levels, as shares of VDD
RELEASE_VDDP = 0.95           # VDDP at every release, as a share of VDD
FULL_DELAY = 0.9              # a restart releases at least this share of the cold release delay after EN
EDGE_SLACK = 2.0              # a transition may dwell between LOW and HIGH this many times its clean edge


def dwells(waves, name, vdd, start, stop):
    """(entry, exit, direction) of every passage between LOW and HIGH inside a window.

    A passage that is still under way at the end of the window runs to the window's end.
    """
    values = waves[name]
    window = (waves.time >= start) & (waves.time <= stop)
    time, level = waves.time[window], values[window]
    state = np.where(level < LOW * vdd, 0, np.where(level > HIGH * vdd, 2, 1))
    passages, entry, came_from = [], None, None
    for index in range(len(state)):
        if state[index] == 1 and entry is None:
            entry = time[max(index - 1, 0)]
            came_from = state[index - 1] if index else 1
        elif state[index] != 1 and entry is not None:
            direction = "rise" if came_from == 0 and state[index] == 2 else \
                        "fall" if came_from == 2 and state[index] == 0 else "back"
            passages.append((entry, time[index], direction))
            entry = None
    if entry is not None:
        passages.append((entry, time[-1], "open"))
    return passages


def edge_time(passages, direction):
    times = [leave - enter for enter, leave, kind in passages if kind == direction]
    if not times:
        raise MeasureError(f"no clean {direction} edge in the reference window")
    return max(times)


def release_after(waves, vdd, start, stop):
    """Times in a window at which RESET_N rises through half VDD."""
    return waves.crossings("reset_n", 0.5 * vdd, "rise", start=start, stop=stop)


def analyse(waves, case):
    vdd = supply(waves)
    long_fall, long_rise = case["long_fall_ns"] * 1e-9, case["long_rise_ns"] * 1e-9
    pulses = case["pulses"]
    if not pulses:
        raise MeasureError("the case file lists no pulse")
    if waves.time[-1] < case["stop_ns"] * 1e-9 * 0.999:
        raise MeasureError("the run ends before the last pulse's release")

    # a full power-down and the wake-up after it give the full delay and every clean edge
    first = pulses[0]["fall_ns"] * 1e-9
    full = release_after(waves, vdd, long_rise, first)
    if len(full) != 1:
        raise MeasureError(f"{len(full)} releases after the full power-down")
    full_delay = float(full[0]) - long_rise
    reference = {name: dwells(waves, name, vdd, long_fall, first) for name in ("reset_n", "iso")}
    clean = {(name, direction): edge_time(reference[name], direction)
             for name in reference for direction in ("rise", "fall")}

    outcomes, other = [], 0
    ends = [pulse["fall_ns"] * 1e-9 for pulse in pulses[1:]] + [case["stop_ns"] * 1e-9]
    for pulse, end in zip(pulses, ends):
        fall = pulse["fall_ns"] * 1e-9
        rise = fall + pulse["width_ns"] * 1e-9
        iso, reset = waves["iso"], waves["reset_n"]
        inside = (waves.time >= fall) & (waves.time < end)
        iso_high, reset_low = iso[inside].max() > HIGH * vdd, reset[inside].min() < LOW * vdd
        iso_quiet, reset_quiet = iso[inside].max() < LOW * vdd, reset[inside].min() > HIGH * vdd
        problems = []
        for name in ("reset_n", "iso"):
            for enter, leave, kind in dwells(waves, name, vdd, fall, end):
                limit = EDGE_SLACK * clean[(name, kind)] if kind in ("rise", "fall") else 0.0
                if leave - enter > limit:
                    problems.append(f"{name} between {LOW:.0%} and {HIGH:.0%} for {(leave - enter) * 1e9:.2f} ns")
        releases = release_after(waves, vdd, fall, end)
        for when in releases:
            level = float(waves.at("vddp", when)) / vdd
            if level < RELEASE_VDDP:
                problems.append(f"VDDP at {level:.1%} of VDD at a release")
        if iso_quiet and reset_quiet:
            outcome = "kept"
        elif iso_high and reset_low and len(releases) == 1 and releases[0] - rise >= FULL_DELAY * full_delay:
            outcome = "restart"
        else:
            outcome = "other"
            if len(releases) == 1:
                problems.append(f"released {(releases[0] - rise) * 1e9:.1f} ns after EN, "
                                f"full delay {full_delay * 1e9:.1f} ns")
            else:
                problems.append(f"{len(releases)} releases")
        if problems and outcome != "other":
            outcome = "other"
        other += outcome == "other"
        delay = f"{(releases[0] - rise) * 1e9:.2f}" if len(releases) == 1 else "-"
        outcomes.append((pulse["width_ns"], outcome, delay, "; ".join(problems)))

    kept = [width for width, outcome, _, _ in outcomes if outcome == "kept"]
    restart = [width for width, outcome, _, _ in outcomes if outcome == "restart"]
    if not kept or not restart:
        raise MeasureError("the pulses did not reach both outcomes")
    order_errors = sum(width > min(restart) for width in kept)

    for width, outcome, delay, problems in outcomes:
        print(f"pulse {width:6.2f} ns: {outcome:8s} release {delay:>7s} ns after EN  {problems}".rstrip(),
              file=sys.stderr)
    return {"other_outcomes": other + order_errors, "kept_max_ns": float(max(kept)),
            "restart_min_ns": float(min(restart)), "full_delay_ns": full_delay * 1e9}


if __name__ == "__main__":
    run("enpulse.py", analyse)
