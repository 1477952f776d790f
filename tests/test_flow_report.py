import json
import shutil
from pathlib import Path

import pytest

from brasar.flow import FlowError, STAGE_FOLDER, corner_slack, drc_violations, figures, route_violations

CASES = Path(__file__).parent / "cases"


# WORST OF TWO CORNERS
def test_slow_corner_worse():
    assert corner_slack(CASES / "flow_slack_slow_worse.rpt") == {"setup": 1.9119, "hold": -0.042}


def test_fast_corner_worse():
    assert corner_slack(CASES / "flow_slack_fast_worse.rpt") == {"setup": -0.31, "hold": 0.168}


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no setup slack for fast"):
        corner_slack(CASES / "flow_slack_one_corner.rpt")


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(FlowError, match="'0.16.80' is not a number"):
        corner_slack(CASES / "flow_slack_garbled.rpt")
    (tmp_path / "cut.rpt").write_text("slow setup_slack_ns = 1.9119\nslow hold_sl\n")
    with pytest.raises(FlowError, match="unreadable line"):
        corner_slack(tmp_path / "cut.rpt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no report"):
        corner_slack(tmp_path / "6_corner_slack.rpt")
    with pytest.raises(FlowError, match="no report"):
        route_violations(tmp_path / "5_route_drc.rpt")
    with pytest.raises(FlowError, match="no report"):
        drc_violations(tmp_path / "6_drc.lyrdb")


# VIOLATIONS
# The detailed router wrote flow_route_drc_6.rpt on this block, stopped after its
# second iteration (flow_route_drc_case.tcl), and KLayout wrote flow_drc_3.lyrdb
# (flow_drc_case.py).
def test_route_violations_counted():
    assert route_violations(CASES / "flow_route_drc_6.rpt") == 6


def test_clean_route_is_an_empty_report(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("")
    assert route_violations(tmp_path / "5_route_drc.rpt") == 0


def test_cut_route_report_fails():
    with pytest.raises(FlowError, match="no bbox"):
        route_violations(CASES / "flow_route_drc_cut.rpt")


def test_drc_markers_counted():
    assert drc_violations(CASES / "flow_drc_3.lyrdb") == 3


def test_cut_drc_database_fails(tmp_path):
    text = (CASES / "flow_drc_3.lyrdb").read_text()
    (tmp_path / "6_drc.lyrdb").write_text(text[: len(text) // 2])
    with pytest.raises(FlowError, match="not a report database"):
        drc_violations(tmp_path / "6_drc.lyrdb")


# WHOLE RUN FOLDER
def run_folder(root, router_count):
    reports = root / "reports" / STAGE_FOLDER
    logs = root / "logs" / STAGE_FOLDER
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_slack_fast_worse.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_route_drc_6.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_drc_3.lyrdb", reports / "6_drc.lyrdb")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": router_count}))
    stage = "finish__design__"
    (logs / "6_report.json").write_text(json.dumps({
        stage + "instance__count__stdcell": 433, stage + "instance__area__stdcell": 4127.71,
        stage + "instance__count__class:tap_cell": 99, stage + "instance__area__class:tap_cell": 123.869,
        stage + "core__area": 7291.99, stage + "die__area": 7976.28}))


def test_figures_of_a_run(tmp_path):
    run_folder(tmp_path, 6)
    values = figures(tmp_path)
    assert values["setup_slack_ns"] == -0.31
    assert values["hold_slack_ns"] == 0.168
    assert values["route_violations"] == 9
    assert values["cell_count"] == 334
    assert values["cell_area_um2"] == pytest.approx(4003.841)


def test_router_report_and_metrics_must_agree(tmp_path):
    run_folder(tmp_path, 0)
    with pytest.raises(FlowError, match="lists 6 violations"):
        figures(tmp_path)


def test_missing_metric_fails(tmp_path):
    run_folder(tmp_path, 6)
    (tmp_path / "logs" / STAGE_FOLDER / "6_report.json").write_text("{}")
    with pytest.raises(FlowError, match="no finish__design__"):
        figures(tmp_path)
