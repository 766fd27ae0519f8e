# ==========================================================================
#  aperture.py   capture aperture from the sweep table
# ==========================================================================
"""The event phase at which a stored code steps to the next count, corner by corner.

Usage: python3 -m measure.aperture TABLE [COUNT_NS]
TABLE is doc/capture_sweep.csv. From the two phase runs of each corner, the step lies between the
latest phase that stores the count at the event and the earliest that stores the next one, so
events in the last COUNT_NS - step of a count store the next count. A corner whose phase runs
failed, or that stores the count again after a later phase stored the next one, is reported so.
"""

import csv
import sys

PHASE_RUNS = ("sweep_phase_even", "sweep_phase_odd")
COUNT_NS = 10.0


class ApertureError(Exception):
    pass


def read_rows(table):
    with open(table) as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def apertures(rows):
    """{corner: (last phase storing the count, first phase storing the next, remark)}."""
    found = {}
    corners = sorted({row["corner"] for row in rows if row["bench"] in PHASE_RUNS})
    if not corners:
        raise ApertureError("the table holds no phase run")
    for corner in corners:
        mine = [row for row in rows if row["corner"] == corner and row["bench"] in PHASE_RUNS]
        failed = sorted({row["bench"] for row in mine if row["word"] == ""})
        words = [(float(row["phase_ns"]), int(row["error"])) for row in mine if row["word"] != ""]
        if failed or not words:
            found[corner] = (None, None, "phase run failed: " + ", ".join(failed or PHASE_RUNS))
            continue
        ones = [phase for phase, error in words if error == 1]
        if not ones:
            found[corner] = (max(phase for phase, _ in words), None, "no phase stores the next count")
            continue
        first_one = min(ones)
        zeros = [phase for phase, error in words if error == 0 and phase < first_one]
        late = [phase for phase, error in words if error != 1 and phase > first_one]
        remark = "monotonic" if not late else f"{len(late)} later phases store another code"
        found[corner] = (max(zeros) if zeros else None, first_one, remark)
    return found


def report(found, count_ns=COUNT_NS):
    lines = []
    for corner, (last, first, remark) in found.items():
        if first is None or last is None:
            lines.append(f"{corner}: no step found ({remark})")
            continue
        lines.append(f"{corner}: step between {last:.2f} and {first:.2f} ns, so events in the last "
                     f"{count_ns - first:.2f} to {count_ns - last:.2f} ns of a count store the next ({remark})")
    return lines


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    try:
        count = float(sys.argv[2]) if len(sys.argv) == 3 else COUNT_NS
        print("\n".join(report(apertures(read_rows(sys.argv[1])), count)))
    except (ApertureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"aperture failed: {error}")
