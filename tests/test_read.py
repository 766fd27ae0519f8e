# ==========================================================================
#  test_read.py   access time and read data on known waveforms
# ==========================================================================

import pytest

from measure import read
from measure.gray import to_gray
from measure.wave import MeasureError

from conftest import Builder

PERIOD = 20e-9
SEQUENCE = [1, 2, 0, 3]
VALUES = {0: 0x00, 1: 0xAA, 2: 0x55, 3: 0xFF}


def scenario(settles, values=None, ready_at=30e-9):
    values = values or VALUES
    preload = [to_gray(VALUES.get(word, 0)) for word in range(16)]
    builder = Builder(200e-9)
    builder.logic("ready", 0, [ready_at])
    edges = [60e-9 + PERIOD * index for index in range(len(SEQUENCE))]
    builder.logic("rclk", 0, sum(([edge, edge + PERIOD / 2] for edge in edges + [edges[-1] + PERIOD]), []))
    builder.bus("a", 4, [(edge - 17e-9, word) for edge, word in zip(edges, SEQUENCE)], SEQUENCE[0])
    builder.bus("q", 8, [(edge + settle, values[word]) for edge, word, settle in zip(edges, SEQUENCE, settles)])
    case = {"period_ns": 20, "first_read_ns": 60, "preload_gray": preload, "reads": SEQUENCE}
    return builder.waves(), case


def test_access_is_the_slowest_read():
    waves, case = scenario([2.0e-9, 3.1e-9, 2.5e-9, 1.5e-9])
    figures = read.analyse(waves, case)
    assert figures["access_ns"] == pytest.approx(3.1, abs=0.01)
    assert figures["data_errors"] == 0


def test_access_picks_the_worst_in_either_order():
    first, case = scenario([3.4e-9, 1.0e-9, 1.0e-9, 1.0e-9])
    last, _ = scenario([1.0e-9, 1.0e-9, 1.0e-9, 3.4e-9])
    assert read.analyse(first, case)["access_ns"] == pytest.approx(3.4, abs=0.01)
    assert read.analyse(last, case)["access_ns"] == pytest.approx(3.4, abs=0.01)


def test_wrong_data_counts_and_spends_the_period():
    waves, case = scenario([2e-9] * 4, values={**VALUES, 0: 0x01})
    figures = read.analyse(waves, case)
    assert figures["data_errors"] == 1
    assert figures["access_ns"] == pytest.approx(20)


def test_ready_after_the_first_read_fails():
    waves, case = scenario([2e-9] * 4, ready_at=65e-9)
    with pytest.raises(MeasureError):
        read.analyse(waves, case)


def test_missing_data_vector_fails():
    waves, case = scenario([2e-9] * 4)
    del waves.columns["q3"]
    with pytest.raises(MeasureError):
        read.analyse(waves, case)
