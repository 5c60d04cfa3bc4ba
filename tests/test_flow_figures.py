import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402

REPORT = (ROOT / "tests/cases/flow_report.log").read_text()
ROUTE = (ROOT / "tests/cases/flow_route.log").read_text()


def test_known_answer():
    values = figures.figures(REPORT, ROUTE)
    assert values["setup_slack_ns"] == pytest.approx(16.25)
    assert values["hold_slack_ns"] == pytest.approx(0.12)
    assert values["route_violations"] == 3


# the worst corner is found whichever corner holds it
def test_worst_in_both_orders():
    swapped = (REPORT.replace("slow", "other").replace("fast", "slow").replace("other", "fast"))
    for text in (REPORT, swapped):
        values = figures.figures(text, ROUTE)
        assert values["setup_slack_ns"] == pytest.approx(16.25)
        assert values["hold_slack_ns"] == pytest.approx(0.12)


def test_negative_slack_is_kept():
    values = figures.figures(REPORT.replace("fast hold 0.12", "fast hold -0.30"), ROUTE)
    assert values["hold_slack_ns"] == pytest.approx(-0.30)


@pytest.mark.parametrize("old, new", [
    ("slack fast hold 0.12\n", ""),
    ("slack slow setup 16.25", "slack slow setup 16.2.5"),
    ("slack fast setup 18.40", "slack fast setup INF"),
    ("slack slow hold 0.61", "slack slow hold 1e+30"),
    ("routed 1", "routed 0"),
    ("antennas 1", "antennas"),
])
def test_garbled_report_fails(old, new):
    assert old in REPORT
    with pytest.raises(figures.ReportError):
        figures.figures(REPORT.replace(old, new), ROUTE)


def test_route_log_without_count_fails():
    with pytest.raises(figures.ReportError):
        figures.figures(REPORT, ROUTE.replace("DRT-0199", "DRT-0000"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.main(str(tmp_path / "report.log"), str(tmp_path / "route.log"))
