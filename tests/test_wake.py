# ==========================================================================
#  test_wake.py   wake-up, release and retention figures on known waveforms
# ==========================================================================

import numpy as np
import pytest

from measure import wake
from measure.gray import to_binary, to_gray
from measure.wave import MeasureError

from conftest import VDD, Builder

PERIOD = 20e-9


def scenario(ready_delays=(300e-9, 350e-9), release_level=1.19, q_glitch=False, wrong=False, captured=None,
             sleep_at=600e-9, short=(), q_back=0.5e-9):
    """Two wake-ups: EN high at 10 ns and at 700 ns, READY after the given delays, reads after each.

    short: EN low pulses (fall, rise) that leave RESET_N high; READY and Q drop while they last,
    and Q comes back q_back after EN.
    """
    preload = [to_gray((37 * word + 11) % 256) for word in range(16)]
    stop = 1300e-9
    builder = Builder(stop)
    en = [10e-9, sleep_at, 700e-9]
    builder.logic("en", 0, en + [when for pulse in short for when in pulse])
    ready = [en[0] + ready_delays[0], en[2] + ready_delays[1]]
    ready_toggles = [ready[0], en[1] + 1e-9, ready[1]]
    for fall, rise in short:
        if ready[0] < fall < en[1]:
            ready_toggles += [fall + 0.3e-9, rise + 0.3e-9]
    builder.logic("ready", 0, ready_toggles)

    # ISO and RESET_N released 100 ns after each rise, with VDDP at release_level there
    builder.logic("iso", 1, [en[0] + 100e-9, en[1] + 5e-9, en[2] + 100e-9])
    builder.logic("reset_n", 0, [en[0] + 100e-9, en[1] + 5e-9, en[2] + 100e-9])
    vddp = np.full_like(builder.time, release_level)
    vddp[builder.time < 60e-9] = 0.0
    builder.analog("vddp", vddp)

    edges = [20e-9 + PERIOD * index for index in range(64)]
    builder.logic("rclk", 0, sum(([edge, edge + PERIOD / 2] for edge in edges), []))
    words = [index % 16 for index in range(64)]
    values = []
    for edge, word in zip(edges, words):
        live = (ready[0] < edge < en[1]) or edge > ready[1]
        value = to_binary(preload[word]) if live else 0
        if wrong and live and word == 9:
            value ^= 1
        if captured is not None and live and word == 6 and edge > 590e-9:
            value = captured
        values.append(value)
    builder.bus("a", 4, [(edge - 17e-9, word) for edge, word in zip(edges, words)], words[0])
    changes = [(edge + 2.5e-9, value) for edge, value in zip(edges, values)] + [(en[1] + 0.3e-9, 0)]
    for fall, rise in short:
        held = [value for when, value in sorted(changes) if when <= fall]
        changes += [(fall + 0.3e-9, 0), (rise + q_back, held[-1] if held else 0)]
    builder.bus("q", 8, changes)
    if q_glitch:
        glitch = sorted(changes + [(650e-9, 8), (652e-9, 0)])
        builder.levels("q3", [(when, value >> 3 & 1) for when, value in glitch])
    builder.bus("g", 8, [(0.0, 0)])
    for bit in range(32):
        builder.logic(f"c{bit}", 0, [400e-9] if bit % 4 == 1 else [])
    builder.logic("evt5", 0, [200e-9, 203e-9])
    builder.logic("evt6", 0, [590e-9, 593e-9])
    case = {"period_ns": 20, "preload_gray": preload, "full_wake_ups": 2, "releases": 2,
            "events": [{"word": 5}, {"word": 6}], "min_reads": 10}
    return builder.waves(), case


def test_clean_wake_ups():
    figures = wake.analyse(*scenario())
    assert figures["ready_ns"] == pytest.approx(350, abs=0.05)
    assert figures["release_vddp_pct"] == pytest.approx(100 * 1.19 / VDD, abs=0.01)
    assert figures["q_low_violations"] == 0
    assert figures["pattern_errors"] == 0
    assert figures["code0"] == 2 and figures["code7"] == 2


def test_slowest_wake_up_in_either_order():
    assert wake.analyse(*scenario((420e-9, 300e-9)))["ready_ns"] == pytest.approx(420, abs=0.05)
    assert wake.analyse(*scenario((300e-9, 420e-9)))["ready_ns"] == pytest.approx(420, abs=0.05)


def test_low_release_level_shows():
    assert wake.analyse(*scenario(release_level=1.0))["release_vddp_pct"] == pytest.approx(100 / 1.2, abs=0.01)


def test_q_high_while_asleep_is_a_violation():
    assert wake.analyse(*scenario(q_glitch=True))["q_low_violations"] == 1


def test_wrong_word_is_a_pattern_error():
    assert wake.analyse(*scenario(wrong=True))["pattern_errors"] > 0


def test_too_few_wake_ups_fails():
    waves, case = scenario()
    case["full_wake_ups"] = 3
    with pytest.raises(MeasureError):
        wake.analyse(waves, case)


def test_event_while_ready_is_a_capture():
    assert wake.analyse(*scenario(captured=0))["event_error_counts"] == 0
    assert wake.analyse(*scenario(captured=253))["event_error_counts"] == 3


def test_read_cut_by_en_falling_is_not_checked():
    assert wake.analyse(*scenario(sleep_at=592e-9))["pattern_errors"] == 0


def test_short_pulse_in_the_search_keeps_the_wake_up():
    figures = wake.analyse(*scenario(short=[(200e-9, 202e-9)]))
    assert figures["ready_ns"] == pytest.approx(350, abs=0.05)
    assert figures["short_pulses"] == 1
    assert figures["q_low_violations"] == 0


def test_short_pulse_after_ready_keeps_the_data():
    figures = wake.analyse(*scenario(short=[(458e-9, 462e-9)]))
    assert figures["pattern_errors"] == 0
    assert figures["q_low_violations"] == 0
    assert figures["ready_ns"] == pytest.approx(350, abs=0.05)


def test_q_late_to_drop_in_a_short_pulse_is_a_violation():
    waves, case = scenario(short=[(458e-9, 462e-9)])
    q0 = waves.columns["q0"]
    inside = (waves.time > 459.5e-9) & (waves.time < 461e-9)
    q0[inside] = VDD
    assert wake.analyse(waves, case)["q_low_violations"] == 1


def test_without_reset_vector_fails():
    waves, case = scenario()
    del waves.columns["reset_n"]
    with pytest.raises(MeasureError):
        wake.analyse(waves, case)
