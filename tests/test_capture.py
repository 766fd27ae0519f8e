# ==========================================================================
#  test_capture.py   capture and pattern measurements on known waveforms
# ==========================================================================

import pytest

from measure import capture, pattern
from measure.gray import to_binary, to_gray
from measure.wave import MeasureError

from conftest import Builder

PERIOD = 20e-9
READY = 60e-9
CROSS = 200.8e-9


def scenario(stored_error=None, wrong_read=False, drop_word=None, settle=2e-9, phase=0.3e-9, glitch=None):
    """READY at 60 ns, count 128 from 200.8 ns, events across that count, then a read-back of every word."""
    stored_error = stored_error or {}
    stop = 600e-9
    builder = Builder(stop)
    builder.logic("ready", 0, [READY])

    # counter: count n begins at CROSS + (n - 128) * 10 ns
    changes = [(CROSS + (n - 128) * 10e-9, to_gray(n % 256)) for n in range(110, 160)]
    builder.bus("g", 8, changes, to_gray(109))

    events = [CROSS - 5e-9 + (word + 0.5) * 10e-9 / 16 for word in range(16)]
    for word, when in enumerate(events):
        builder.logic(f"evt{word}", 0, [when, when + 5e-9])
    counts = [127 if when < CROSS else 128 for when in events]

    preload = [0x3F] * 16
    edges = [20e-9 + PERIOD * index for index in range(27)]
    back_start = 240e-9
    words, values = [], []
    for edge in edges:
        if edge >= back_start:
            word = int(round((edge - back_start) / PERIOD))
            if word == drop_word:
                word = (word + 1) % 16
            value = (counts[word] + stored_error.get(word, 0)) % 256
        else:
            word = 15 if abs(edge - CROSS) < 10e-9 else 3
            value = to_binary(preload[word]) if edge < events[word] else counts[word]
            if wrong_read and edge == 120e-9:
                value ^= 0x10
        words.append(word)
        values.append(value)
    builder.logic("rclk", 0, sum(([edge, edge + PERIOD / 2] for edge in edges), []))
    builder.bus("a", 4, [(edge - 17e-9, word) for edge, word in zip(edges, words)], words[0])
    builder.bus("q", 8, [(edge + settle, value) for edge, value in zip(edges, values)])
    if glitch is not None:
        builder.logic("q7", 0, [glitch, glitch + 0.3e-9])

    # precharge off 0.2 ns and SAE 0.8 ns after each edge; a write bitline moves each cycle
    builder.logic("pre_n", 0, sum(([edge + 0.2e-9, edge + 1.5e-9] for edge in edges), []))
    builder.logic("sae", 0, sum(([edge + 0.8e-9, edge + 1.4e-9] for edge in edges), []))
    builder.logic("wbl0", 0, [edge + phase for edge in edges])
    for column in range(1, 8):
        builder.logic(f"wbl{column}", 1, [])
    case = {"period_ns": 20, "readback_start_ns": back_start * 1e9 - 0.5, "undefined_before_ns": 3,
            "undefined_after_ns": 2, "preload_gray": preload}
    return builder.waves(), case, events


def test_clean_capture_reads_zero_error_and_its_span():
    waves, case, events = scenario()
    figures = capture.analyse(waves, case)
    assert figures["error_counts"] == 0
    assert figures["read_errors"] == 0
    assert figures["reads_checked"] > 5
    last_edge = 240e-9 + 15 * PERIOD
    assert figures["span_ns"] == pytest.approx((last_edge + 2e-9 - events[0]) * 1e9, abs=0.05)


@pytest.mark.parametrize("errors, worst", [({3: 2}, 2), ({9: -3}, 3), ({2: 1, 12: -4}, 4), ({2: -4, 12: 1}, 4)])
def test_worst_error_keeps_size_in_either_order(errors, worst):
    waves, case, _ = scenario(stored_error=errors)
    figures = capture.analyse(waves, case)
    assert figures["error_counts"] == worst
    for word, error in errors.items():
        assert figures[f"word{word}_error"] == error


def test_wrong_read_during_capture_is_counted():
    waves, case, _ = scenario(wrong_read=True)
    assert capture.analyse(waves, case)["read_errors"] == 1


def test_word_not_read_back_fails():
    waves, case, _ = scenario(drop_word=7)
    with pytest.raises(MeasureError):
        capture.analyse(waves, case)


def test_span_follows_the_data_not_the_clock():
    early, case, _ = scenario(settle=1e-9)
    late, _, _ = scenario(settle=3e-9)
    assert capture.analyse(late, case)["span_ns"] - capture.analyse(early, case)["span_ns"] == pytest.approx(2, abs=0.05)


def test_undefined_window_skips_reads_near_their_own_event():
    waves, case, events = scenario()
    wide = dict(case, undefined_before_ns=12, undefined_after_ns=12)
    assert capture.analyse(waves, wide)["reads_skipped"] > capture.analyse(waves, case)["reads_skipped"]


def test_q_hold_is_the_earliest_q_movement():
    assert capture.analyse(scenario(settle=2e-9)[0], scenario()[1])["q_hold_ns"] == pytest.approx(2.0, abs=0.02)
    assert capture.analyse(scenario(settle=1.2e-9)[0], scenario()[1])["q_hold_ns"] == pytest.approx(1.2, abs=0.02)
    waves, case, _ = scenario(settle=2e-9, glitch=240e-9 + 0.5e-9)
    assert capture.analyse(waves, case)["q_hold_ns"] == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("phase, share", [(0.3e-9, 100.0), (0.5e-9, 100.0), (1.0e-9, 0.0), (0.1e-9, 0.0)])
def test_window_share_follows_the_bitline_phase(phase, share):
    waves, case, _ = scenario(phase=phase)
    assert capture.analyse(waves, case)["window_share_pct"] == pytest.approx(share)


def test_missing_sense_enable_fails():
    waves, case, _ = scenario()
    del waves.columns["sae"]
    with pytest.raises(MeasureError):
        capture.analyse(waves, case)


def pattern_scenario(flip=0):
    capture_gray = [1 << word for word in range(8)] + [0xFF ^ (1 << word) for word in range(8)]
    builder = Builder(420e-9)
    builder.logic("ready", 0, [20e-9])
    edges = [40e-9 + PERIOD * index for index in range(18)]
    words = [index % 16 for index in range(18)]
    values = [to_binary(capture_gray[word]) ^ (flip if word == 5 else 0) for word in words]
    builder.logic("rclk", 0, sum(([edge, edge + PERIOD / 2] for edge in edges), []))
    builder.bus("a", 4, [(edge - 17e-9, word) for edge, word in zip(edges, words)])
    builder.bus("q", 8, [(edge + 2e-9, value) for edge, value in zip(edges, values)])
    return builder.waves(), {"period_ns": 20, "readback_start_ns": 39.5, "capture_gray": capture_gray}


def test_pattern_counts_flipped_bits():
    assert pattern.analyse(*pattern_scenario())["bit_errors"] == 0
    assert pattern.analyse(*pattern_scenario(flip=0b1001))["bit_errors"] == 2
