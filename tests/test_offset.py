# ==========================================================================
#  test_offset.py   trip points and trim residuals on known waveforms
# ==========================================================================

import numpy as np
import pytest

from measure import offset
from measure.wave import MeasureError

from conftest import Builder

PERIOD = 20e-9
TM = 1.000
LSB = 0.5e-3


def scenario(trips, taps=None, reads=8):
    """Each column's latch turns at its trip level; the bench steps VPRE by successive approximation."""
    taps = taps or [TM + 5e-3] * 8
    builder = Builder(60e-9 + PERIOD * (reads + 1))
    builder.logic("ready", 0, [10e-9])
    edges = [60e-9 + PERIOD * index for index in range(reads)]
    builder.logic("rclk", 0, sum(([edge, edge + PERIOD / 2] for edge in edges), []))
    builder.logic("sae", 0, sum(([edge + 1.3e-9, edge + 2.5e-9] for edge in edges), []))
    builder.analog("t7", TM - 5e-3).analog("t8", TM + 5e-3)
    for column, trip in enumerate(trips):
        code, levels, decisions = 0, [], []
        for step in range(reads):
            trial = code | 1 << (7 - step)
            level = TM - 64e-3 + trial * LSB
            decision = level < trip
            code = trial if decision else code
            levels.append(level)
            decisions.append(decision)
        vpre = np.full_like(builder.time, levels[0])
        for edge, level in zip(edges, levels):
            vpre[builder.time >= edge - 12e-9] = level
        builder.analog(f"vpre{column}", vpre)
        builder.levels(f"d{column}", [(edge + 2e-9, int(value)) for edge, value in zip(edges, decisions)])
        builder.analog(f"tap{column}", taps[column])
    return builder.waves(), {"period_ns": 20, "measure_start_ns": 59, "reads": reads}


def test_trip_point_between_the_last_one_and_zero():
    assert offset.trip_point([0.99, 1.01, 1.00], [True, False, True]) == pytest.approx(1.005)


def test_trip_point_refuses_a_latch_that_never_turns():
    with pytest.raises(MeasureError):
        offset.trip_point([0.99, 1.0], [True, True])


def test_trip_point_refuses_inconsistent_decisions():
    with pytest.raises(MeasureError):
        offset.trip_point([0.99, 1.0], [False, True])


def test_residual_and_raw_offsets_with_their_signs():
    trips = [TM + 3.2e-3, TM - 7.9e-3, TM, TM + 1e-3, TM, TM, TM - 2e-3, TM]
    figures = offset.analyse(*scenario(trips))
    assert figures["residual0_mv"] == pytest.approx(3.2, abs=0.3)
    assert figures["residual1_mv"] == pytest.approx(-7.9, abs=0.3)
    assert figures["raw1_mv"] == pytest.approx(-12.9, abs=0.3)
    assert figures["residual_worst_mv"] == pytest.approx(7.9, abs=0.3)
    assert figures["raw_worst_mv"] == pytest.approx(12.9, abs=0.3)


def test_worst_residual_in_either_order():
    low_first = [TM - 9e-3, TM + 4e-3] + [TM] * 6
    high_first = [TM + 4e-3, TM - 9e-3] + [TM] * 6
    for trips in (low_first, high_first):
        assert offset.analyse(*scenario(trips))["residual_worst_mv"] == pytest.approx(9, abs=0.3)


def test_too_few_reads_fails():
    waves, case = scenario([TM] * 8, reads=6)
    case["reads"] = 8
    with pytest.raises(MeasureError):
        offset.analyse(waves, case)
