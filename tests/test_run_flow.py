"""Tests for the report reading of flow/run_flow.py on a small set of reports with a known answer."""
import json
import shutil
from pathlib import Path

import pytest

from figures import run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run_flow.py"
CASE = Path(__file__).resolve().parent / "cases" / "flow"


def read(folder):
    return run_script(SCRIPT, "--reports", folder, "--logs", folder)


@pytest.fixture
def reports(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(CASE, folder)
    return folder


def edit_metrics(path, **values):
    metrics = json.loads(path.read_text())
    metrics.update(values)
    path.write_text(json.dumps(metrics))


def assert_fails(folder):
    result, figures = read(folder)
    assert result.returncode != 0
    assert figures == {}
    assert "run_flow:" in result.stderr


# known answer

def test_known_answer():
    result, figures = read(CASE)
    assert result.returncode == 0, result.stderr
    # 2 routing markers, 1 slew violation and 1 spacing marker; the 2 density markers stay out
    assert figures["violations"] == 4
    assert figures["route_drc"] == 2
    assert figures["electrical"] == 1
    assert figures["layout_drc"] == 1
    assert figures["density_markers"] == 2
    assert figures["setup_slack_ns"] == pytest.approx(18.6991)
    assert figures["hold_slack_ns"] == pytest.approx(0.1255)
    assert figures["setup_slack_fast_ns"] == pytest.approx(19.4368)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3733)


def test_worst_of_corners_in_both_orders(reports):
    # Same values with the corners swapped: the worst stays, each corner's follows its line
    (reports / "6_corner_slack.rpt").write_text(
        "fast setup 18.6991\nfast hold 0.3733\nslow setup 19.4368\nslow hold 0.1255\n")
    result, figures = read(reports)
    assert result.returncode == 0, result.stderr
    assert figures["setup_slack_ns"] == pytest.approx(18.6991)
    assert figures["hold_slack_ns"] == pytest.approx(0.1255)
    assert figures["setup_slack_fast_ns"] == pytest.approx(18.6991)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.1255)


def test_negative_slack_is_worst(reports):
    (reports / "6_corner_slack.rpt").write_text(
        "slow setup -0.0500\nslow hold 0.3733\nfast setup 19.4368\nfast hold 0.1255\n")
    edit_metrics(reports / "6_report.json", finish__timing__setup__ws=-0.05)
    result, figures = read(reports)
    assert result.returncode == 0, result.stderr
    assert figures["setup_slack_ns"] == pytest.approx(-0.05)


def test_antenna_nets_count(reports):
    # Only whether the report is empty is read from it; the count comes from the router's metrics
    edit_metrics(reports / "5_2_route.json", detailedroute__antenna__violating__nets=3)
    (reports / "drt_antennas.log").write_text("three violating nets listed here\n")
    result, figures = read(reports)
    assert result.returncode == 0, result.stderr
    assert figures["antenna_nets"] == 3
    assert figures["violations"] == 7


# missing or garbled reports

@pytest.mark.parametrize("name", ["5_route_drc.rpt", "drt_antennas.log", "5_2_route.json", "6_report.json",
                                  "6_drc.lyrdb", "6_corner_slack.rpt"])
def test_missing_report_fails(reports, name):
    (reports / name).unlink()
    assert_fails(reports)


def test_garbled_route_report_fails(reports):
    path = reports / "5_route_drc.rpt"
    path.write_text(path.read_text().replace("\tbbox = (53.1800", "\tbbox (53.1800"))
    assert_fails(reports)


def test_truncated_route_report_fails(reports):
    path = reports / "5_route_drc.rpt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    assert_fails(reports)


def test_route_count_against_router_fails(reports):
    edit_metrics(reports / "5_2_route.json", detailedroute__route__drc_errors=3)
    assert_fails(reports)


def test_antenna_report_against_count_fails(reports):
    (reports / "drt_antennas.log").write_text("a violating net\n")
    assert_fails(reports)


def test_missing_metric_fails(reports):
    path = reports / "6_report.json"
    metrics = json.loads(path.read_text())
    del metrics["finish__timing__drv__max_fanout"]
    path.write_text(json.dumps(metrics))
    assert_fails(reports)


def test_garbled_metrics_fail(reports):
    path = reports / "6_report.json"
    path.write_text(path.read_text()[:-20])
    assert_fails(reports)


def test_truncated_rule_report_fails(reports):
    path = reports / "6_drc.lyrdb"
    path.write_text(path.read_text()[:-40])
    assert_fails(reports)


def test_marker_of_unknown_rule_fails(reports):
    path = reports / "6_drc.lyrdb"
    path.write_text(path.read_text().replace("<category>'M2.b'</category>", "<category>'M9.b'</category>"))
    assert_fails(reports)


def test_missing_corner_fails(reports):
    (reports / "6_corner_slack.rpt").write_text("slow setup 18.6991\nslow hold 0.3733\n")
    assert_fails(reports)


def test_garbled_corner_line_fails(reports):
    path = reports / "6_corner_slack.rpt"
    path.write_text(path.read_text().replace("fast hold 0.1255", "fast hold nan"))
    assert_fails(reports)


def test_corner_slack_against_flow_fails(reports):
    edit_metrics(reports / "6_report.json", finish__timing__hold__ws=0.3733)
    assert_fails(reports)
