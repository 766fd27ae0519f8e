# ==========================================================================
#  test_benches.py   generated decks match their generator
# ==========================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["capture", "pattern", "read", "wake", "pdown", "power", "offset"]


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
