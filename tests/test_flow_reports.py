import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
ReportError = flow_run.ReportError


def text(name):
    return (CASES / name).read_text()


# Slack

def test_slack_of_a_routed_run():
    slacks = flow_run.read_slacks(text("timing.log"))
    assert slacks["slow", "setup"] == pytest.approx(13.6462)
    assert slacks["fast", "hold"] == pytest.approx(0.0917)


def test_negative_slack_stays_negative():
    slacks = flow_run.read_slacks(text("timing_negative.log"))
    assert slacks["slow", "setup"] == pytest.approx(-1.25)
    assert slacks["fast", "hold"] == pytest.approx(-0.042)


@pytest.mark.parametrize("name", ["timing_unconstrained.log", "timing_cut_short.log"])
def test_slack_that_cannot_be_read(name):
    with pytest.raises(ReportError):
        flow_run.read_slacks(text(name))


def test_slack_from_nothing():
    with pytest.raises(ReportError):
        flow_run.read_slacks("")


# Routing violations

def test_drc_report_counts_each_violation():
    assert flow_run.read_drc_report(text("drc.rpt")) == 4


def test_clean_drc_report_is_empty():
    assert flow_run.read_drc_report("") == 0


def test_garbled_drc_report():
    with pytest.raises(ReportError):
        flow_run.read_drc_report(text("drc_garbled.rpt"))


def test_route_metrics():
    assert flow_run.read_route_metrics(text("route.json")) == (0, 0)


def test_last_antenna_check_counts():
    # the metrics hold the count before antenna repair and, later under the same key, the final one
    assert flow_run.read_route_metrics(text("route_violations.json")) == (4, 2)


def test_route_metrics_cut_short():
    with pytest.raises(ReportError):
        flow_run.read_route_metrics(text("route_cut_short.json"))


def test_route_metrics_without_counts():
    with pytest.raises(ReportError):
        flow_run.read_route_metrics('{"detailedroute__route__net": 288}')


def run_folder(tmp_path, drc, metrics):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if drc is not None:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / metrics, logs / "5_2_route.json")
    (reports / "drt_antennas.log").write_text("")
    return reports, logs


def test_violations_of_a_run(tmp_path):
    assert flow_run.read_violations(*run_folder(tmp_path, "drc.rpt", "route_violations.json")) == (4, 2)


def test_missing_drc_report(tmp_path):
    with pytest.raises(ReportError):
        flow_run.read_violations(*run_folder(tmp_path, None, "route.json"))


def test_drc_report_against_metrics(tmp_path):
    with pytest.raises(ReportError):
        flow_run.read_violations(*run_folder(tmp_path, "drc.rpt", "route.json"))
