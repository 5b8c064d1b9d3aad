# ============================================================================
# test_flow.py          Reading of the OpenROAD flow's reports
# ============================================================================

import json

import pytest

from flow.run_flow import FlowError, figures, read_corners, read_metrics

CORNER_LINES = ("setup slow 0.4210\nhold slow 0.3050\npower slow 2.500000e-03\n"
                "setup fast 6.1000\nhold fast 0.1120\npower fast 4.000000e-03\n")


def write_run(folder, corners=CORNER_LINES, drc=0, antenna=0, area=70123.4):
    logs = folder / "logs" / "sky130hd" / "gs_ctrl" / "base"
    reports = folder / "reports" / "sky130hd" / "gs_ctrl" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}))
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__design__instance__area__stdcell": area, "finish__design__instance__count__stdcell": 9000,
         "finish__design__die__area": 166595.0}))
    if corners is not None:
        (reports / "6_corners.rpt").write_text(corners)
    return folder


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_figures_of_a_clean_run(tmp_path):
    found = figures(write_run(tmp_path))
    assert found["route_violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(0.421)
    assert found["hold_slack_ns"] == pytest.approx(0.112)
    assert found["setup_slack_fast_ns"] == pytest.approx(6.1)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.305)
    assert found["area_um2"] == pytest.approx(70123.4)
    assert found["power_slow_mw"] == pytest.approx(2.5)
    assert found["power_fast_mw"] == pytest.approx(4.0)


def test_route_violations_add_drc_and_antenna(tmp_path):
    found = figures(write_run(tmp_path, drc=3, antenna=2))
    assert found["route_violations"] == 5


@pytest.mark.parametrize("slow, fast, worst", [(-0.25, 0.5, -0.25), (0.5, -0.25, -0.25)])
def test_worst_slack_in_either_order(tmp_path, slow, fast, worst):
    lines = (f"setup slow {slow}\nhold slow {fast}\npower slow 1e-3\n"
             f"setup fast {fast}\nhold fast {slow}\npower fast 1e-3\n")
    found = figures(write_run(tmp_path, corners=lines))
    assert found["setup_slack_ns"] == worst
    assert found["hold_slack_ns"] == worst


def test_negative_slack_keeps_its_sign(tmp_path):
    path = tmp_path / "corners.rpt"
    path.write_text(CORNER_LINES.replace("hold fast 0.1120", "hold fast -0.0430"))
    assert read_corners(path)[("hold", "fast")] == pytest.approx(-0.043)


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        figures(write_run(tmp_path, corners=None))


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        read_metrics(tmp_path / "6_report.json", ["finish__design__instance__area__stdcell"])


def test_missing_metric_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(FlowError, match="antenna"):
        read_metrics(path, ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])


@pytest.mark.parametrize("text", ["{not json", "[1, 2]", '{"detailedroute__route__drc_errors": "many"}',
                                  '{"detailedroute__route__drc_errors": NaN}'])
def test_garbled_metrics_fail(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(FlowError):
        read_metrics(path, ["detailedroute__route__drc_errors"])


def test_missing_corner_line_fails(tmp_path):
    path = tmp_path / "corners.rpt"
    path.write_text(CORNER_LINES.replace("hold fast 0.1120\n", ""))
    with pytest.raises(FlowError, match="hold at fast"):
        read_corners(path)


@pytest.mark.parametrize("line", ["setup slow", "setup slow 0.4 ns", "setup typical 0.4", "slack slow 0.4",
                                  "setup slow 0.4.2", "setup slow inf"])
def test_garbled_corner_line_fails(tmp_path, line):
    path = tmp_path / "corners.rpt"
    path.write_text(CORNER_LINES.replace("setup slow 0.4210", line))
    with pytest.raises(FlowError):
        read_corners(path)


def test_repeated_corner_line_fails(tmp_path):
    path = tmp_path / "corners.rpt"
    path.write_text(CORNER_LINES + "setup slow 0.5\n")
    with pytest.raises(FlowError, match="twice"):
        read_corners(path)


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

def test_missing_flow_fails(tmp_path, monkeypatch):
    from flow.run_flow import run_flow
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(FlowError, match="FLOW_HOME"):
        run_flow(tmp_path / "work")


def test_failed_step_fails(tmp_path, monkeypatch):
    from flow.run_flow import run_flow
    home = tmp_path / "flow"
    home.mkdir()
    (home / "Makefile").write_text("%:\n\t@echo step failed\n\t@exit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(FlowError, match="exit 2"):
        run_flow(tmp_path / "work")
