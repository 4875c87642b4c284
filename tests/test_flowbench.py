from pathlib import Path

import pytest

from scgain import flowbench

CASES = Path(__file__).parent / "cases"
SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST = (CASES / "flow_timing_fast.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
ROUTE_REPORT = (CASES / "flow_route_drc.rpt").read_text()
CLEAN_LOG = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"


def write_run(folder, slow=SLOW, fast=FAST, log=ROUTE_LOG, report=ROUTE_REPORT):
    for name, text in (("timing_slow.rpt", slow), ("timing_fast.rpt", fast),
                       ("route.log", log), ("route_drc.rpt", report)):
        if text is not None:
            (folder / name).write_text(text)
    return folder


# timing reports

def test_timing_known_answer():
    setup, hold = flowbench.timing(SLOW, "slow")
    assert setup == pytest.approx(2.5, abs=1e-9)
    assert hold == pytest.approx(-0.0312, abs=1e-9)


def test_timing_keeps_setup_and_hold_apart():
    assert flowbench.timing(FAST, "fast") == pytest.approx((4.1, 0.2), abs=1e-9)


def test_timing_wrong_corner_fails():
    with pytest.raises(flowbench.FlowError, match="corner"):
        flowbench.timing(SLOW, "fast")


@pytest.mark.parametrize("bad", ["4.4.2", "4,42", "nan", "inf", "-"])
def test_timing_garbled_number_fails(bad):
    with pytest.raises(flowbench.FlowError):
        flowbench.timing(SLOW.replace("worst slack max 2.5000", f"worst slack max {bad}"), "slow")


def test_timing_missing_hold_line_fails():
    with pytest.raises(flowbench.FlowError, match="hold"):
        flowbench.timing(SLOW.replace("worst slack min -0.0312\n", ""), "slow")


def test_timing_repeated_line_fails():
    with pytest.raises(flowbench.FlowError):
        flowbench.timing(SLOW + "worst slack max 9.0000\n", "slow")


def test_timing_other_unit_fails():
    with pytest.raises(flowbench.FlowError, match="1ps"):
        flowbench.timing(SLOW.replace(" time 1ns", " time 1ps"), "slow")


def test_timing_unconstrained_endpoint_fails():
    text = SLOW.replace("worst slack max", "Warning: There is 1 unconstrained endpoint.\nworst slack max")
    with pytest.raises(flowbench.FlowError, match="unconstrained"):
        flowbench.timing(text, "slow")


# worst of the corners

def test_worst_both_orders():
    forward = {"slow": (2.5, 0.3), "fast": (4.1, -0.02)}
    backward = {"fast": (4.1, -0.02), "slow": (2.5, 0.3)}
    assert flowbench.worst(forward) == (2.5, -0.02)
    assert flowbench.worst(backward) == (2.5, -0.02)


def test_worst_picks_each_slack_from_its_own_corner():
    assert flowbench.worst({"slow": (4.1, -0.02), "fast": (2.5, 0.3)}) == (2.5, -0.02)
    assert flowbench.worst({"fast": (2.5, 0.3), "slow": (4.1, -0.02)}) == (2.5, -0.02)


def test_worst_of_nothing_fails():
    with pytest.raises(flowbench.FlowError):
        flowbench.worst({})


# router results

def test_route_known_answer_takes_last_iteration():
    assert flowbench.route_violations(ROUTE_LOG, ROUTE_REPORT) == 2


def test_route_clean():
    assert flowbench.route_violations(CLEAN_LOG, "") == 0


def test_route_log_and_report_disagree_fails():
    with pytest.raises(flowbench.FlowError, match="report"):
        flowbench.route_violations(CLEAN_LOG, ROUTE_REPORT)


def test_route_garbled_report_fails():
    with pytest.raises(flowbench.FlowError, match="not empty"):
        flowbench.route_violations(CLEAN_LOG, "Error: could not write the report\n")


def test_route_garbled_count_fails():
    with pytest.raises(flowbench.FlowError, match="not a count"):
        flowbench.route_violations(ROUTE_LOG.replace("= 2.", "= two."), ROUTE_REPORT)


def test_route_log_without_count_fails():
    with pytest.raises(flowbench.FlowError, match="DRT-0199"):
        flowbench.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_route_unfinished_fails():
    with pytest.raises(flowbench.FlowError, match="DRT-0198"):
        flowbench.route_violations(CLEAN_LOG.splitlines()[0] + "\n", "")


# a whole run folder

def test_collect_known_answer(tmp_path):
    setup, hold, violations = flowbench.collect(write_run(tmp_path))
    assert (setup, hold, violations) == (pytest.approx(2.5), pytest.approx(-0.0312), 2)


def test_collect_corners_swapped(tmp_path):
    slow = FAST.replace("corner fast", "corner slow")
    fast = SLOW.replace("corner slow", "corner fast")
    setup, hold, _ = flowbench.collect(write_run(tmp_path, slow=slow, fast=fast))
    assert (setup, hold) == (pytest.approx(2.5), pytest.approx(-0.0312))


@pytest.mark.parametrize("missing", ["slow", "fast", "log", "report"])
def test_collect_missing_file_fails(tmp_path, missing):
    write_run(tmp_path, **{missing: None})
    with pytest.raises(flowbench.FlowError, match="missing"):
        flowbench.collect(tmp_path)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(flowbench.FlowError, match="folder"):
        flowbench.main(["flowbench"])
