# ==========================================================================
#  test_arm.py   arm bench measurement and deck on known waveforms
# ==========================================================================

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import arm
from measure.gray import to_binary, to_gray
from measure.wave import MeasureError

from conftest import VDD, Builder

ROOT = Path(__file__).resolve().parent.parent
STORAGE = "xcore.xcol{column}.{side}{word}"
PRELOAD = [0x3F, 0x38, 0x1C, 0x3B] * 4
RDYI = 120e-9
BOUNDARY = 120.25e-9     # count 128 starts here, one count every 10 ns
WAVE = 170.5e-9
STOP = 176.5e-9


def count_at(when):
    return 128 + int(np.floor((when - BOUNDARY) / 10e-9))


def scenario(ready_delay=0.4e-9, ks=range(-6, 10), stored=None, partial=None, wave_error=None, wave_partial=None,
             drop=None, droop=0.02):
    """READY a delay after RDYI, stepped events at RDYI + k * 0.5 ns, then sixteen events at once.

    By default a word captures its count when its event comes after READY and keeps its preload
    before; stored maps a word to the binary code it holds after its stepped event instead.
    """
    stored, wave_error = stored or {}, wave_error or {}
    builder = Builder(STOP, step=20e-12)
    ready = RDYI + ready_delay
    builder.logic("rdyi", 0, [RDYI])
    builder.logic("ready", 0, [ready])
    builder.logic("arm", 0, [ready - 0.2e-9])
    builder.bus("g", 8, [(BOUNDARY + 10e-9 * n, to_gray(128 + n)) for n in range(-3, 6)], to_gray(124))

    steps = {word: RDYI + k * 0.5e-9 for word, k in enumerate(ks)}
    for word in range(16):
        toggles = ([steps[word], steps[word] + 3e-9] if word in steps else []) + [WAVE, WAVE + 3e-9]
        builder.logic(f"evt{word}", 0, toggles)
        pulses = [when for when in toggles[::2] if when > ready]
        builder.logic(f"xcore.wwl{word}", 0, sum(([when + 0.1e-9, when + 1.4e-9] for when in pulses), []))

        # code held over time, as Gray, on both storage nodes of every column
        changes = []
        if word in steps:
            if word in stored:
                changes.append((steps[word] + 1.5e-9, to_gray(stored[word] % 256)))
            elif steps[word] > ready:
                changes.append((steps[word] + 1.5e-9, to_gray(count_at(steps[word]))))
        changes.append((WAVE + 1.5e-9, to_gray((count_at(WAVE) + wave_error.get(word, 0)) % 256)))
        for column in range(8):
            for side, flip in (("s", 0), ("sb", 1)):
                name = STORAGE.format(column=column, word=word, side=side)
                if drop == name:
                    continue
                builder.levels(name, [(when, (gray >> column & 1) ^ flip) for when, gray in changes],
                               (PRELOAD[word] >> column & 1) ^ flip)
    for word, when in (partial or {}).items():
        name = STORAGE.format(column=2, word=word, side="s")
        builder.columns[name] = np.where(builder.time > when, 0.5 * VDD, builder.columns[name])
    if wave_partial is not None:
        name = STORAGE.format(column=5, word=wave_partial, side="sb")
        builder.columns[name] = np.where(builder.time > WAVE + 2e-9, 0.5 * VDD, builder.columns[name])

    vddp = np.full_like(builder.time, VDD)
    dip = (builder.time > WAVE + 0.2e-9) & (builder.time < WAVE + 1.2e-9)
    vddp[dip] = VDD - droop
    builder.analog("vddp", vddp)

    case = {"storage": STORAGE, "preload_gray": PRELOAD,
            "steps": [{"word": word, "at_ns": when * 1e9} for word, when in steps.items()],
            "wave_ns": WAVE * 1e9, "before_wave_ns": WAVE * 1e9 - 2, "cover_ns": [-3.0, 1.0], "step_ns": 0.5,
            "rail": 0.1, "stop_ns": STOP * 1e9}
    return builder.waves(), case


def test_clean_run_has_no_errors_and_exact_offsets():
    figures = arm.analyse(*scenario())
    assert figures["order_errors"] == 0
    assert figures["simultaneous_error_counts"] == 0
    assert figures["runt_pulses"] == 0
    assert figures["ready_after_rdyi_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["arm_top_after_ready_ns"] == pytest.approx(-0.18, abs=0.01)
    assert figures["first_offset_ns"] == pytest.approx(-3.4, abs=0.01)
    assert figures["last_offset_ns"] == pytest.approx(4.1, abs=0.01)
    assert figures["word6_offset_ns"] == pytest.approx(-0.4, abs=0.01)
    assert figures["word7_offset_ns"] == pytest.approx(0.1, abs=0.01)
    assert figures["word6_outcome"] == arm.KEPT and figures["word7_outcome"] == arm.CAPTURED
    assert figures["arm_lead_ns"] == pytest.approx(0.2, abs=0.01)
    assert figures["earliest_capture_ns"] == pytest.approx(0.1, abs=0.01)
    assert figures["simultaneous_droop_mv"] == pytest.approx(20.0, abs=0.1)


def test_capture_before_ready_gives_the_earliest_capture():
    figures = arm.analyse(*scenario(stored={5: count_at(RDYI - 0.5e-9)}))
    assert figures["earliest_capture_ns"] == pytest.approx(-0.9, abs=0.01)


@pytest.mark.parametrize("droop", [0.005, 0.040])
def test_droop_in_millivolts(droop):
    assert arm.analyse(*scenario(droop=droop))["simultaneous_droop_mv"] == pytest.approx(droop * 1e3, abs=0.1)


def test_missing_vddp_fails():
    waves, case = scenario()
    del waves.columns["vddp"]
    with pytest.raises(MeasureError):
        arm.analyse(waves, case)


def test_event_after_ready_that_keeps_its_code_is_an_error():
    figures = arm.analyse(*scenario(stored={8: to_binary(PRELOAD[8])}))
    assert figures["missed_after_ready"] == 1
    assert figures["order_errors"] == 1
    assert figures["word8_outcome"] == arm.FAILED


def test_event_before_ready_may_keep_or_capture():
    figures = arm.analyse(*scenario(stored={5: count_at(RDYI - 0.5e-9)}))
    assert figures["order_errors"] == 0
    assert figures["word5_outcome"] == arm.CAPTURED


@pytest.mark.parametrize("error, errors", [(1, 0), (-1, 0), (2, 1), (-2, 1), (128, 1)])
def test_stepped_capture_within_one_count(error, errors):
    word = 10
    figures = arm.analyse(*scenario(stored={word: count_at(RDYI + 2e-9) + error}))
    assert figures["order_errors"] == errors
    assert figures["corrupt_words"] == errors


def test_cell_off_its_rail_is_a_partial_write():
    figures = arm.analyse(*scenario(partial={4: RDYI}))
    assert figures["order_errors"] == 1
    assert figures["word4_outcome"] == arm.FAILED


@pytest.mark.parametrize("errors, worst", [({3: 2, 9: -1}, 2), ({3: -1, 9: 2}, 2), ({0: -3, 15: 1}, 3),
                                           ({0: 1, 15: -3}, 3)])
def test_wavefront_worst_error_in_either_order(errors, worst):
    assert arm.analyse(*scenario(wave_error=errors))["simultaneous_error_counts"] == worst


def test_wavefront_partial_write_reads_as_the_largest_error():
    assert arm.analyse(*scenario(wave_partial=12))["simultaneous_error_counts"] == arm.OFF_RAIL


@pytest.mark.parametrize("delay", [3.7e-9, -0.3e-9])
def test_offsets_that_miss_an_end_fail(delay):
    with pytest.raises(MeasureError, match="do not cover"):
        arm.analyse(*scenario(ready_delay=delay))


def test_offsets_with_a_gap_fail():
    with pytest.raises(MeasureError, match="gap"):
        arm.analyse(*scenario(ks=[-6, -5, -4, -3, -1, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9]))


def test_wordline_pulse_short_of_the_rail_is_a_runt():
    waves, case = scenario()
    line = waves.columns["xcore.wwl9"]
    waves.columns["xcore.wwl9"] = np.where(line > 0.5 * VDD, 0.5 * VDD, line)
    assert arm.analyse(waves, case)["runt_pulses"] == 2


def test_missing_storage_node_fails():
    with pytest.raises(MeasureError):
        arm.analyse(*scenario(drop=STORAGE.format(column=3, word=2, side="sb")))


def test_ready_that_never_rises_fails():
    waves, case = scenario()
    waves.columns["ready"] = np.zeros_like(waves.time)
    with pytest.raises(MeasureError):
        arm.analyse(waves, case)


def test_run_cut_short_fails():
    waves, case = scenario()
    case["stop_ns"] += 10
    with pytest.raises(MeasureError):
        arm.analyse(waves, case)


def test_missing_wavefront_event_fails():
    waves, case = scenario()
    waves.columns["evt3"] = np.where(waves.time > WAVE - 1e-9, 0.0, waves.columns["evt3"])
    with pytest.raises(MeasureError):
        arm.analyse(waves, case)


# --------------------------------------------------------------------------
#  Deck
# --------------------------------------------------------------------------

def test_committed_deck_is_generated(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_benches.py"), "--out", str(tmp_path), "arm"],
                   check=True)
    for suffix in (".sp", ".json"):
        assert (ROOT / "benches" / f"arm{suffix}").read_text() == (tmp_path / f"arm{suffix}").read_text()


def test_deck_preloads_every_cell_and_names_them_as_the_case():
    deck = (ROOT / "benches" / "arm.sp").read_text()
    case = json.loads((ROOT / "benches" / "arm.json").read_text())
    for word in range(16):
        for column in range(8):
            for side in ("s", "sb"):
                assert f"v({case['storage'].format(column=column, word=word, side=side)})=" in deck
    assert deck.count(".ic ") == 16 + 1
    assert "dg_trim_io.spice" not in deck and "d_cosim" not in deck


def test_no_capture_fails_rather_than_giving_zero():
    # every stepped word keeps its preload, so the earliest capture has no value
    _, case = scenario()
    kept = {item["word"]: to_binary(case["preload_gray"][item["word"]]) for item in case["steps"]}
    with pytest.raises(MeasureError, match="no stepped event was captured"):
        arm.analyse(*scenario(stored=kept))
