# ==========================================================================
#  test_aperture.py   capture aperture from the sweep table
# ==========================================================================

import pytest

from measure import aperture


def rows(corner, steps, bench="sweep_phase_even"):
    return [{"bench": bench, "corner": corner, "word": str(word), "phase_ns": f"{phase}", "error": str(error)}
            for word, (phase, error) in enumerate(steps)]


def test_step_lies_between_the_last_count_and_the_first_next_count():
    table = rows("tt", [(1.0, 0), (8.2, 0), (8.6, 1), (9.5, 1)]) + rows("ss", [(7.0, 0), (7.9, 1)], "sweep_phase_odd")
    found = aperture.apertures(table)
    assert found["tt"] == (8.2, 8.6, "monotonic")
    assert found["ss"][:2] == (7.0, 7.9)
    assert "last 1.40 to 1.80 ns" in aperture.report({"tt": found["tt"]})[0]


def test_failed_run_and_missing_step_are_reported():
    table = rows("ff", [(1.0, 0), (9.0, 0)])
    table.append({"bench": "sweep_phase_odd", "corner": "sf", "word": "", "phase_ns": "", "error": ""})
    found = aperture.apertures(table)
    assert found["ff"][2] == "no phase stores the next count"
    assert found["sf"][2].startswith("phase run failed")
    assert all("no step found" in line for line in aperture.report(found))


def test_a_count_stored_after_the_next_one_is_not_monotonic():
    found = aperture.apertures(rows("tt", [(8.0, 0), (8.5, 1), (9.0, 0)]))
    assert found["tt"][2] == "1 later phases store another code"


def test_table_without_phase_runs_fails():
    with pytest.raises(aperture.ApertureError):
        aperture.apertures(rows("tt", [(1.0, 0)], "sweep_burst"))
