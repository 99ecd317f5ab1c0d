import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SPEC = importlib.util.spec_from_file_location("flow", ROOT / "bench" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def finished_run(folder, corners=None, route=None):
    """A run folder laid out as the flow leaves it, holding the given case files."""
    if corners:
        reports = folder / "reports" / flow.STAGE
        reports.mkdir(parents=True)
        shutil.copy(CASES / corners, reports / "6_corners.rpt")
    if route:
        logs = folder / "logs" / flow.STAGE
        logs.mkdir(parents=True)
        shutil.copy(CASES / route, logs / "5_2_route.log")
    return folder


def printed(output):
    lines = [line for line in output.splitlines() if not line.startswith("#")]
    return dict(line.split(" = ") for line in lines)


# SLACK: KNOWN ANSWERS, WORST IN BOTH ORDERS

def test_slow_corner_worse():
    slacks = flow.corner_slacks(case("corners_slow_worse.rpt"))
    assert slacks == {"slow": {"max": 1.052, "min": 0.149}, "fast": {"max": 2.875, "min": 0.158}}
    assert flow.worst_slack(slacks, "max") == pytest.approx(1.052, abs=1e-9)
    assert flow.worst_slack(slacks, "min") == pytest.approx(0.149, abs=1e-9)


def test_fast_corner_worse_and_negative():
    slacks = flow.corner_slacks(case("corners_fast_worse.rpt"))
    assert flow.worst_slack(slacks, "max") == pytest.approx(0.688, abs=1e-9)
    assert flow.worst_slack(slacks, "min") == pytest.approx(-0.125, abs=1e-9)


def test_path_summaries_are_skipped():
    slacks = flow.corner_slacks(case("corners_slow_worse.rpt") + "reg_rdata[2] (output)  6.894  5.842  -3.000 (VIOLATED)\n")
    assert flow.worst_slack(slacks, "max") == pytest.approx(1.052, abs=1e-9)


# SLACK: BAD REPORTS

def test_missing_corner_fails():
    slacks = flow.corner_slacks(case("corners_missing_fast.rpt"))
    with pytest.raises(flow.ReportError, match="fast"):
        flow.worst_slack(slacks, "max")


def test_garbled_slack_fails():
    with pytest.raises(flow.ReportError, match="line 5"):
        flow.corner_slacks(case("corners_garbled.rpt"))


def test_group_without_path_fails():
    with pytest.raises(flow.ReportError, match="no constrained min path"):
        flow.corner_slacks(case("corners_no_path.rpt"))


@pytest.mark.parametrize("text", ["worst slack max 1.0\n",
                                  "corner slow\nworst slack max 1.0\nworst slack max 0.5\n",
                                  "corner slow\ncorner slow\n",
                                  "corner slow\nworst slack setup 1.0\n",
                                  ""])
def test_malformed_slack_reports_fail(text):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(flow.corner_slacks(text), "max")


# ROUTER AND ANTENNA COUNTS

def test_clean_route():
    text = case("route_clean.txt")
    assert flow.route_violations(text) == 0
    assert flow.antenna_violations(text) == 0


def test_last_count_is_taken():
    text = case("route_violations.txt")
    assert flow.route_violations(text) == 7
    assert flow.antenna_violations(text) == 2


def test_route_cut_short_fails():
    with pytest.raises(flow.ReportError, match="DRT-0198"):
        flow.route_violations(case("route_cut_short.txt"))


def test_garbled_router_count_fails():
    with pytest.raises(flow.ReportError, match="router"):
        flow.route_violations(case("route_garbled.txt"))


def test_garbled_antenna_count_fails():
    with pytest.raises(flow.ReportError, match="antenna"):
        flow.antenna_violations(case("route_antenna_garbled.txt"))


def test_missing_antenna_check_fails():
    with pytest.raises(flow.ReportError, match="ANT-0002"):
        flow.antenna_violations(case("route_no_antenna.txt"))


def test_empty_log_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("")
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("")


# WHOLE RUN FOLDER

def test_finished_run(tmp_path, capsys):
    run = finished_run(tmp_path, "corners_fast_worse.rpt", "route_violations.txt")
    assert flow.main([str(run)]) == 0
    assert printed(capsys.readouterr().out) == {"setup_slack_ns": "0.688", "hold_slack_ns": "-0.125",
                                                "route_violations": "7", "antenna_violations": "2"}


def test_missing_report_prints_only_the_rest(tmp_path, capsys):
    run = finished_run(tmp_path, route="route_clean.txt")
    assert flow.main([str(run)]) != 0
    output = capsys.readouterr()
    assert printed(output.out) == {"route_violations": "0", "antenna_violations": "0"}
    assert "setup_slack_ns: cannot read" in output.err
    assert "hold_slack_ns: cannot read" in output.err


def test_garbled_report_prints_only_the_rest(tmp_path, capsys):
    run = finished_run(tmp_path, "corners_slow_worse.rpt", "route_garbled.txt")
    assert flow.main([str(run)]) != 0
    output = capsys.readouterr()
    assert printed(output.out) == {"setup_slack_ns": "1.052", "hold_slack_ns": "0.149", "antenna_violations": "0"}
    assert "route_violations" in output.err


def test_empty_folder_prints_nothing(tmp_path, capsys):
    assert flow.main([str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert printed(output.out) == {}
    assert output.err.count("cannot read") == 4


def test_failed_flow_prints_nothing(monkeypatch, capsys):
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: flow.subprocess.CompletedProcess(args, 2))
    assert flow.main([]) != 0
    output = capsys.readouterr()
    assert printed(output.out) == {}
    assert "exit code 2" in output.err
