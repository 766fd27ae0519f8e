# ==========================================================================
#  conftest.py   synthetic waveforms for the measurement tests
# ==========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.wave import Waves  # noqa: E402

VDD = 1.2
EDGE = 50e-12


class Builder:
    """Piecewise-linear logic and analog vectors on one uniform time grid."""

    def __init__(self, stop, step=10e-12):
        self.time = np.arange(0.0, stop + step / 2, step)
        self.columns = {"time": self.time, "vdd": np.full_like(self.time, VDD)}

    def logic(self, name, initial, toggles):
        points_t, points_v, level = [0.0], [initial * VDD], initial
        for when in sorted(toggles):
            points_t += [when - EDGE / 2, when + EDGE / 2]
            points_v += [level * VDD, (1 - level) * VDD]
            level = 1 - level
        points_t.append(self.time[-1] + 1.0)
        points_v.append(level * VDD)
        self.columns[name] = np.interp(self.time, points_t, points_v)
        return self

    def levels(self, name, changes, initial=0):
        toggles, level = [], initial
        for when, value in sorted(changes):
            if value != level:
                toggles.append(when)
                level = value
        return self.logic(name, initial, toggles)

    def bus(self, prefix, width, changes, initial=0):
        """changes: (time, integer) pairs for a bus named prefix0 .. prefixN."""
        for bit in range(width):
            self.levels(f"{prefix}{bit}", [(when, value >> bit & 1) for when, value in changes], initial >> bit & 1)
        return self

    def analog(self, name, values):
        self.columns[name] = np.asarray(values, dtype=float) * np.ones_like(self.time)
        return self

    def waves(self):
        return Waves(dict(self.columns))


@pytest.fixture
def builder():
    return Builder
