# ==========================================================================
#  test_flow.py   report parsing of the OpenROAD flow script
# ==========================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

loader = importlib.util.spec_from_file_location("flow_script", ROOT / "benches" / "cmd" / "flow.py")
flow = importlib.util.module_from_spec(loader)
loader.loader.exec_module(flow)

TIMING = ["setup_slow", "setup_fast", "hold_slow", "hold_fast"]


def known(name):
    return (CASES / name).read_text()


def timing_reports(folder, **texts):
    """The known timing reports in a folder, some replaced by other text or left out (None)."""
    for name in TIMING:
        text = texts.get(name, known(f"{name}.rpt"))
        if text is not None:
            (folder / f"{name}.rpt").write_text(text)
    return folder


# --------------------------------------------------------------------------
#  Slack
# --------------------------------------------------------------------------

def test_known_reports(tmp_path):
    # setup is worst at the slow corner and hold at the fast one
    worst = flow.worst_slacks(timing_reports(tmp_path))
    assert worst["setup"] == pytest.approx(4.876, abs=1e-9)
    assert worst["hold"] == pytest.approx(0.125, abs=1e-9)


def test_worst_taken_from_either_corner(tmp_path):
    setup_fast = known("setup_fast.rpt").replace("5.422   slack (MET)", "1.250   slack (MET)")
    hold_slow = known("hold_slow.rpt").replace("0.372   slack (MET)", "-0.040   slack (VIOLATED)")
    worst = flow.worst_slacks(timing_reports(tmp_path, setup_fast=setup_fast, hold_slow=hold_slow))
    assert worst["setup"] == pytest.approx(1.250, abs=1e-9)
    assert worst["hold"] == pytest.approx(-0.040, abs=1e-9)


@pytest.mark.parametrize("old, new", [
    ("4.876   slack (MET)", "4.8.76   slack (MET)"),
    ("4.876   slack (MET)", "-4.876   slack (MET)"),
    ("4.876   slack (MET)", "slack (MET)"),
    ("Corner: slow", "Corner slow"),
])
def test_garbled_report_fails(tmp_path, old, new):
    text = known("setup_slow.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(timing_reports(tmp_path, setup_slow=text.replace(old, new, 1)))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="hold_fast.rpt is missing"):
        flow.worst_slacks(timing_reports(tmp_path, hold_fast=None))


def test_report_without_paths_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no timed path"):
        flow.worst_slacks(timing_reports(tmp_path, hold_slow="No paths found.\n"))


def test_missing_path_section_fails(tmp_path):
    text = known("setup_fast.rpt")
    cut = text.index("Corner: fast")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(timing_reports(tmp_path, setup_fast=text[:cut] + text[cut + len("Corner: fast\n"):]))


def test_swapped_corner_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="corners"):
        flow.worst_slacks(timing_reports(tmp_path, hold_fast=known("hold_slow.rpt")))


def test_setup_report_as_hold_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="path types"):
        flow.worst_slacks(timing_reports(tmp_path, hold_slow=known("setup_slow.rpt")))


# --------------------------------------------------------------------------
#  Constraints
# --------------------------------------------------------------------------

def test_clean_check_setup(tmp_path):
    (tmp_path / "check_setup.rpt").write_text("")
    flow.check_setup_clean(tmp_path / "check_setup.rpt")


def test_check_setup_findings_fail(tmp_path):
    report = tmp_path / "check_setup.rpt"
    report.write_text("Warning: There is 1 unconstrained endpoint.\n  qen\n")
    with pytest.raises(flow.FlowError, match="unconstrained endpoint"):
        flow.check_setup_clean(report)


def test_missing_check_setup_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.check_setup_clean(tmp_path / "check_setup.rpt")


# --------------------------------------------------------------------------
#  Route and antenna violations
# --------------------------------------------------------------------------

def route_files(folder, drc=None, log=None):
    (folder / "route_drc.rpt").write_text(known("route_drc.rpt") if drc is None else drc)
    (folder / "route.log").write_text(known("route.log") if log is None else log)
    return folder / "route_drc.rpt", folder / "route.log"


def test_known_route_violations(tmp_path):
    assert flow.route_violations(*route_files(tmp_path)) == 14


def test_clean_route(tmp_path):
    log = known("route.log").replace("violations = 14.", "violations = 0.")
    assert flow.route_violations(*route_files(tmp_path, drc="", log=log)) == 0


def test_route_report_against_log_fails(tmp_path):
    log = known("route.log").replace("violations = 14.", "violations = 0.")
    with pytest.raises(flow.FlowError, match="lists 14 violations"):
        flow.route_violations(*route_files(tmp_path, log=log))


def test_route_log_without_count_fails(tmp_path):
    log = "".join(line for line in known("route.log").splitlines(keepends=True) if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations(*route_files(tmp_path, log=log))


def test_missing_route_report_fails(tmp_path):
    drc, log = route_files(tmp_path)
    drc.unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(drc, log)


def test_antenna_count(tmp_path):
    _, log = route_files(tmp_path)
    assert flow.antenna_violations(log) == 0
    log.write_text(known("route.log") + "[INFO ANT-0002] Found 3 net violations.\n")
    assert flow.antenna_violations(log) == 3


def test_route_log_without_antenna_check_fails(tmp_path):
    log = "".join(line for line in known("route.log").splitlines(keepends=True) if "ANT-" not in line)
    _, path = route_files(tmp_path, log=log)
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(path)
