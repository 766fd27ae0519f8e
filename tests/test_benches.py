# ==========================================================================
#  test_benches.py   generated decks match their generator
# ==========================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["capture", "pattern", "read", "wake", "sequence", "pdown", "power", "offset", "sweep_phase_even",
         "sweep_phase_odd", "sweep_burst", "sweep_counts", "sweep_gphase", "blk/blk_enpulse"]


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decks")
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_benches.py"), "--out", str(folder)], check=True)
    return folder


@pytest.mark.parametrize("name", NAMES)
def test_committed_deck_is_generated(fresh, name):
    for suffix in (".sp", ".json"):
        assert (ROOT / "benches" / f"{name}{suffix}").read_text() == (fresh / f"{name}{suffix}").read_text()


def first_rise(deck, source):
    """50 % time of the first rising edge of a PWL source in a deck, in ns."""
    text = re.search(rf"(?ms)^{source} \S+ 0 PWL\((.*?)\)", deck)[1].replace("\n+", " ")
    words = text.split()
    points = [(float(words[index][:-1]), words[index + 1] != "0") for index in range(0, len(words), 2)]
    for (time0, level0), (time1, level1) in zip(points, points[1:]):
        if not level0 and level1:
            return (time0 + time1) / 2
    raise AssertionError(f"{source} never rises")


def test_capture_events_straddle_the_count_boundary():
    deck = (ROOT / "benches" / "capture.sp").read_text()
    cross = first_rise(deck, "Vg7")
    events = [first_rise(deck, f"Vevt{word}") for word in range(16)]
    assert sum(event < cross for event in events) == 8
    assert max(events) - min(events) < 10.0
    assert deck.count(".ic ") == 16 + 1


def pwl_edges(deck, source):
    """50 % times of every edge of a PWL source in a deck, in ns."""
    text = re.search(rf"(?ms)^{source} \S+ 0 PWL\((.*?)\)", deck)[1].replace("\n+", " ")
    words = text.split()
    points = [(float(words[index][:-1]), words[index + 1] != "0") for index in range(0, len(words), 2)]
    return [(time0 + time1) / 2 for (time0, level0), (time1, level1) in zip(points, points[1:]) if level0 != level1]


def test_sweep_phases_interleave_across_one_count():
    even = (ROOT / "benches" / "sweep_phase_even.sp").read_text()
    odd = (ROOT / "benches" / "sweep_phase_odd.sp").read_text()
    events = sorted([first_rise(even, f"Vevt{word}") for word in range(16)]
                    + [first_rise(odd, f"Vevt{word}") for word in range(16)])
    steps = [later - earlier for earlier, later in zip(events, events[1:])]
    assert min(steps) == pytest.approx(10.0 / 32, abs=1e-3) and max(steps) == pytest.approx(10.0 / 32, abs=1e-3)
    assert sum(event < first_rise(even, "Vg7") for event in events) == 16


def test_sweep_burst_and_successive_counts():
    burst = (ROOT / "benches" / "sweep_burst.sp").read_text()
    assert len({first_rise(burst, f"Vevt{word}") for word in range(16)}) == 1
    counts = (ROOT / "benches" / "sweep_counts.sp").read_text()
    events = [first_rise(counts, f"Vevt{word}") for word in range(16)]
    assert all(later - earlier == pytest.approx(10.0) for earlier, later in zip(events, events[1:]))


def test_sweep_gray_phase_steps_one_ns_a_clock_period():
    deck = (ROOT / "benches" / "sweep_gphase.sp").read_text()
    edges = sorted(sum((pwl_edges(deck, f"Vg{bit}") for bit in range(8)), []))
    phases = [round((edge - 20.0) % 20.0, 3) for edge in edges[::2]]
    steps = {round((later - earlier) % 20.0, 3) for earlier, later in zip(phases[:20], phases[1:21])}
    assert steps == {1.0}
