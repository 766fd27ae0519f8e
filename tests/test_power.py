# ==========================================================================
#  test_power.py   asleep current, active power and droop on known waveforms
# ==========================================================================

import numpy as np
import pytest

from measure import pdown, power
from measure.wave import MeasureError

from conftest import VDD, Builder


def asleep(current, vddp_start=0.0, flip=None):
    preload = [(word * 29) % 256 for word in range(16)]
    builder = Builder(300e-9, step=1e-9)
    builder.analog("i(vdd)", -current)
    builder.analog("vddp", np.maximum(vddp_start - builder.time * 1e7, 0.0))
    for word, gray in enumerate(preload):
        for column in range(8):
            bit = gray >> column & 1
            if flip == (word, column):
                bit ^= 1
            builder.analog(f"xdut.xcore.xcol{column}.s{word}", bit * VDD)
            builder.analog(f"xdut.xcore.xcol{column}.sb{word}", (1 - bit) * VDD)
    return builder.waves(), {"window_ns": 200, "preload_gray": preload}


def test_asleep_current_in_nanoamperes():
    figures = pdown.analyse(*asleep(150e-9))
    assert figures["idd_na"] == pytest.approx(150, rel=1e-3)
    assert figures["retention_errors"] == 0


def test_window_starts_once_vddp_is_low():
    builder_waves, case = asleep(0.0, vddp_start=0.5)
    current = np.where(builder_waves.time < 40e-9, 1e-3, 100e-9)
    builder_waves.columns["i(vdd)"] = -current
    assert pdown.analyse(builder_waves, case)["idd_na"] == pytest.approx(100, rel=1e-2)


def test_flipped_cell_is_a_retention_error():
    assert pdown.analyse(*asleep(100e-9, flip=(3, 5)))["retention_errors"] == 1


def test_vddp_never_low_fails():
    waves, case = asleep(100e-9)
    waves.columns["vddp"] = np.full_like(waves.time, 1.0)
    with pytest.raises(MeasureError):
        pdown.analyse(waves, case)


def active(dip_at=None, dip=0.02):
    builder = Builder(500e-9)
    builder.logic("ready", 0, [50e-9])
    edges = [20e-9 + 20e-9 * index for index in range(24)]
    builder.logic("rclk", 0, sum(([edge, edge + 10e-9] for edge in edges), []))
    builder.analog("i(vdd)", -250e-6)
    vddp = np.full_like(builder.time, 1.19)
    if dip_at is not None:
        vddp[(builder.time > dip_at + 1e-9) & (builder.time < dip_at + 2e-9)] -= dip
    builder.analog("vddp", vddp)
    return builder.waves(), {"window_start_ns": 100, "window_ns": 320}


def test_active_power_in_microwatts():
    figures = power.analyse(*active())
    assert figures["active_uw"] == pytest.approx(VDD * 250, rel=1e-3)
    assert figures["droop_mv"] == pytest.approx(0, abs=1e-6)


def test_droop_after_a_read():
    assert power.analyse(*active(dip_at=200e-9, dip=0.025))["droop_mv"] == pytest.approx(25, rel=1e-3)


def test_ready_after_the_window_fails():
    waves, case = active()
    case["window_start_ns"] = 40
    with pytest.raises(MeasureError):
        power.analyse(waves, case)
