# ==========================================================================
#  test_offset.py   trip points and trim residuals on known waveforms
# ==========================================================================

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import offset
from measure.wave import MeasureError

from conftest import Builder

PERIOD = 20e-9
TM = 1.000
LSB = 0.5e-3


def scenario(trips, taps=None, reads=8, droop=0.0):
    """Each column's latch turns at its trip level; the bench steps VPRE by successive approximation.

    With droop, VPRE (which follows VDDP) falls by that much from 0.2 ns after each clock edge until
    the pulse ends, as the read pulse draws on VDDP, while RBL keeps the level it had at the edge.
    """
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
            vpre[(builder.time > edge + 0.2e-9) & (builder.time < edge + 3e-9)] -= droop
        builder.analog(f"vpre{column}", vpre)
        builder.levels(f"d{column}", [(edge + 2e-9, int(value)) for edge, value in zip(edges, decisions)])
        builder.analog(f"tap{column}", taps[column])
    return builder.waves(), {"period_ns": 20, "measure_start_ns": 59, "reads": reads}


def stepped(trips, trim_v=1.08, read_v=1.32, actual_read_v=None, ready_at=10e-9):
    """The scenario with VDD stepping from the trim level to the read level at 40 ns."""
    waves, case = scenario(trips)
    time = waves.time
    vdd = np.where(time < 40e-9, trim_v, actual_read_v if actual_read_v is not None else read_v)
    waves.columns["vdd"] = vdd
    waves.columns["ready"] = np.interp(time, [0, ready_at - 25e-12, ready_at + 25e-12, 1], [0, 0, 1, 1]) * vdd
    case.update({"supply_step_ns": 40, "supply_trim_v": trim_v, "supply_read_v": read_v})
    return waves, case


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


def test_levels_are_taken_before_the_read_pulse_droops_vddp():
    trips = [TM + 3.2e-3, TM - 4.1e-3] + [TM] * 6
    figures = offset.analyse(*scenario(trips, droop=20e-3))
    assert figures["residual0_mv"] == pytest.approx(3.2, abs=0.3)
    assert figures["residual1_mv"] == pytest.approx(-4.1, abs=0.3)


def test_missing_strobe_fails():
    waves, case = scenario([TM] * 8)
    sae = waves.columns["sae"]
    sae[(waves.time > 60e-9 + 3 * PERIOD) & (waves.time < 60e-9 + 4 * PERIOD)] = 0.0
    with pytest.raises(MeasureError):
        offset.analyse(waves, case)


def test_stepped_supply_measures_at_the_read_level():
    trips = [TM + 2.1e-3, TM - 3.3e-3] + [TM] * 6
    figures = offset.analyse(*stepped(trips))
    assert figures["residual0_mv"] == pytest.approx(2.1, abs=0.3)
    assert figures["residual1_mv"] == pytest.approx(-3.3, abs=0.3)


def test_stepped_supply_in_the_other_direction():
    figures = offset.analyse(*stepped([TM - 1.7e-3] * 8, trim_v=1.32, read_v=1.08))
    assert figures["residual_worst_mv"] == pytest.approx(1.7, abs=0.3)


def test_supply_that_did_not_step_fails():
    with pytest.raises(MeasureError):
        offset.analyse(*stepped([TM] * 8, actual_read_v=1.08))


def test_ready_after_the_supply_step_fails():
    with pytest.raises(MeasureError):
        offset.analyse(*stepped([TM] * 8, ready_at=45e-9))


@pytest.mark.parametrize("name", ["offset", "offset_supply_up", "offset_supply_down"])
def test_committed_offset_decks_are_generated(tmp_path, name):
    root = Path(__file__).resolve().parent.parent
    subprocess.run([sys.executable, str(root / "benches" / "gen_benches.py"), "--out", str(tmp_path), name], check=True)
    for suffix in (".sp", ".json"):
        assert (root / "benches" / f"{name}{suffix}").read_text() == (tmp_path / f"{name}{suffix}").read_text()


def test_supply_variants_step_only_the_supply_between_ready_and_the_reads():
    root = Path(__file__).resolve().parent.parent
    base = (root / "benches" / "offset.sp").read_text().splitlines()
    for name, trim, read in (("offset_supply_up", 1.08, 1.32), ("offset_supply_down", 1.32, 1.08)):
        case = json.loads((root / "benches" / f"{name}.json").read_text())
        assert (case["supply_trim_v"], case["supply_read_v"]) == (trim, read)
        assert case["supply_step_ns"] < case["measure_start_ns"] - 15
        deck = (root / "benches" / f"{name}.sp").read_text().splitlines()
        changed = [line for line in deck if line not in base and not line.startswith(("*", "wrdata", "+"))]
        assert changed == [f"Vdd VDD 0 PWL(0 {{vdd}} {case['supply_step_ns']:.1f}n {{vdd}} "
                           f"{case['supply_step_ns'] + 1:.1f}n {read:.2f})"]
