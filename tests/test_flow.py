"""Flow bench: reading the flow's reports"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def test_clean_route_reads_last_count():
    assert flow.route_violations(text("flow_route_clean.log"), "") == 0


def test_violations_left_are_counted():
    assert flow.route_violations(text("flow_route_left.log"), text("flow_route_left_drc.rpt")) == 3


def test_count_against_empty_drc_report_fails():
    with pytest.raises(flow.BenchError):
        flow.route_violations(text("flow_route_left.log"), "")


def test_clean_count_against_markers_fails():
    with pytest.raises(flow.BenchError):
        flow.route_violations(text("flow_route_clean.log"), text("flow_route_left_drc.rpt"))


def test_cut_route_log_fails():
    with pytest.raises(flow.BenchError):
        flow.route_violations(text("flow_route_cut.log"), "")


def test_worst_setup_slow_hold_fast():
    slacks = flow.corner_slacks(text("flow_report_slow_first.log"))
    assert slacks[("slow", "max")] == 781.41
    assert slacks[("fast", "min")] == 13.93
    setup, hold = flow.worst_slacks(slacks, text("flow_finish_slow_first.rpt"))
    assert setup == pytest.approx(0.78141)
    assert hold == pytest.approx(0.01393)


def test_worst_setup_fast_hold_slow():
    slacks = flow.corner_slacks(text("flow_report_fast_first.log"))
    setup, hold = flow.worst_slacks(slacks, text("flow_finish_fast_first.rpt"))
    assert setup == pytest.approx(-0.0523)
    assert hold == pytest.approx(0.00625)


def test_finish_report_must_agree():
    slacks = flow.corner_slacks(text("flow_report_slow_first.log"))
    with pytest.raises(flow.BenchError):
        flow.worst_slacks(slacks, text("flow_finish_fast_first.rpt"))


def test_finish_report_without_slack_fails():
    slacks = flow.corner_slacks(text("flow_report_slow_first.log"))
    with pytest.raises(flow.BenchError):
        flow.worst_slacks(slacks, "finish report_worst_slack\n")


@pytest.mark.parametrize("name", ["flow_report_garbled.log", "flow_report_one_corner.log", "flow_route_clean.log"])
def test_broken_corner_lines_fail(name):
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(text(name))


def test_repeated_corner_fails():
    doubled = text("flow_report_slow_first.log") + "recolo corner fast min slack 20.00 ps\n"
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(doubled)


def test_unconstrained_corner_fails():
    unconstrained = text("flow_report_slow_first.log").replace("13.93", "1000000000000000019884624838656.00")
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(unconstrained)


def test_missing_reports_fail(tmp_path):
    print("flow bench on an empty work folder")
    output = subprocess.run([sys.executable, str(ROOT / "benches/flow.py"), "--folder", str(tmp_path),
                             "--reports-only"], capture_output=True, text=True)
    assert output.returncode != 0
    assert "route_violations" not in output.stdout
    assert "cpu_min = " in output.stdout
