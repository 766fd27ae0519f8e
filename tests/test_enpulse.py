# ==========================================================================
#  test_enpulse.py   outcomes of EN low pulses on known waveforms
# ==========================================================================

import numpy as np
import pytest

from measure import enpulse
from measure.wave import MeasureError

from conftest import VDD, Builder

NS = 1e-9
DELAY = 50.0       # release delay after EN rises, ns
SLEEP = 6.0        # EN falling to ISO rising, ns


def sequence(pulses, release=None, slow=None, vddp_dip=None):
    """EN, ISO, RESET_N and VDDP of a long power-down, its wake-up and the given pulse widths.

    Pulses wider than SLEEP trip; release maps a pulse index to its release delay, slow to an edge
    time in ns for that pulse's RESET_N fall, and vddp_dip to a VDDP share at that pulse's release.
    """
    release, slow = release or {}, slow or {}
    long_fall, long_rise = 10.0, 160.0
    en, iso, reset, case_pulses = [long_fall, long_rise], [], [], []
    iso += [long_fall + SLEEP, long_rise + DELAY]
    reset += [(long_fall + SLEEP, 0.05), (long_rise + DELAY, 0.05)]
    time = 400.0
    for index, width in enumerate(pulses):
        en += [time, time + width]
        case_pulses.append({"fall_ns": time, "width_ns": width})
        if width > SLEEP:
            iso += [time + SLEEP, time + width + release.get(index, DELAY)]
            reset += [(time + SLEEP, slow.get(index, 0.05)), (time + width + release.get(index, DELAY), 0.05)]
        time += width + 120.0
    stop = time
    builder = Builder(stop * NS, step=20e-12)
    builder.logic("en", 1, [when * NS for when in en])
    builder.logic("iso", 0, [when * NS for when in iso])
    points_t, points_v, level = [0.0], [VDD], 1
    for when, edge in sorted(reset):
        points_t += [(when - edge / 2) * NS, (when + edge / 2) * NS]
        points_v += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    points_t.append(stop * NS + 1.0)
    points_v.append(level * VDD)
    builder.analog("reset_n", np.interp(builder.time, points_t, points_v))
    vddp = np.full_like(builder.time, VDD)
    vddp[(builder.time > (long_fall + 20.0) * NS) & (builder.time < (long_rise + 10.0) * NS)] = 0.0
    if vddp_dip is not None:
        index, share = vddp_dip
        pulse = case_pulses[index]
        at = pulse["fall_ns"] + pulse["width_ns"] + release.get(index, DELAY)
        vddp[np.abs(builder.time - at * NS) < 2 * NS] = share * VDD
    builder.analog("vddp", vddp)
    case = {"long_fall_ns": long_fall, "long_rise_ns": long_rise,
            "pulses": case_pulses, "stop_ns": stop}
    return builder.waves(), case


def test_kept_and_restarted_pulses():
    figures = enpulse.analyse(*sequence([2.0, 5.0, 8.0, 20.0]))
    assert figures["other_outcomes"] == 0
    assert figures["kept_max_ns"] == 5.0
    assert figures["restart_min_ns"] == 8.0
    assert figures["full_delay_ns"] == pytest.approx(DELAY, abs=0.05)


def test_part_cleared_ramp_is_another_outcome():
    figures = enpulse.analyse(*sequence([2.0, 8.0, 20.0], release={1: 20.0}))
    assert figures["other_outcomes"] == 1


def test_slow_reset_edge_is_another_outcome():
    figures = enpulse.analyse(*sequence([2.0, 8.0, 20.0], slow={2: 3.0}))
    assert figures["other_outcomes"] == 1


def test_low_vddp_at_release_is_another_outcome():
    figures = enpulse.analyse(*sequence([2.0, 8.0, 20.0], vddp_dip=(1, 0.90)))
    assert figures["other_outcomes"] == 1


def test_kept_pulse_wider_than_a_restart_counts():
    waves, case = sequence([2.0, 8.0, 20.0])
    case["pulses"][0]["width_ns"] = 9.0
    assert enpulse.analyse(waves, case)["other_outcomes"] >= 1


def test_no_restart_fails():
    with pytest.raises(MeasureError):
        enpulse.analyse(*sequence([2.0, 3.0]))


def test_missing_vector_fails():
    waves, case = sequence([2.0, 8.0])
    del waves.columns["iso"]
    with pytest.raises(MeasureError):
        enpulse.analyse(waves, case)


def test_short_run_fails():
    waves, case = sequence([2.0, 8.0])
    case["stop_ns"] += 100.0
    with pytest.raises(MeasureError):
        enpulse.analyse(waves, case)
