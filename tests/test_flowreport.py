import json
import shutil
from pathlib import Path

import pytest

from kowlane.flowreport import corner_slacks, flow_figures, metric
from kowlane.measure import MeasurementError

CASE = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def figures(run):
    return flow_figures(run / "reports", run / "logs")


def set_corners(run, lines):
    (run / "reports" / "6_finish_corners.rpt").write_text("unit ns\n" + "\n".join(lines) + "\n")


def set_metric(run, name, key, value):
    path = run / "logs" / name
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


def test_known_answer():
    found = figures(CASE)
    assert found["setup_slack_slow_ns"] == pytest.approx(0.3541, abs=1e-9)
    assert found["hold_slack_slow_ns"] == pytest.approx(1.2030, abs=1e-9)
    assert found["setup_slack_fast_ns"] == pytest.approx(9.8712, abs=1e-9)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.0420, abs=1e-9)
    assert found["route_violations"] == 3
    assert found["cells"] == 1290
    assert found["core_area_um2"] == pytest.approx(27619.4)


def test_worst_corner_in_either_order(run):
    # the fast corner holds the worst setup slack here, the slow one the worst hold slack
    set_corners(run, ["setup slow 0.9000", "hold slow -0.0420", "setup fast 0.3541", "hold fast 1.2030"])
    found = figures(run)
    assert found["setup_slack_fast_ns"] == pytest.approx(0.3541)
    assert found["hold_slack_slow_ns"] == pytest.approx(-0.042)


def test_disagreement_with_final_stage_fails(run):
    set_metric(run, "6_report.json", "finish__timing__setup__ws", 0.7082)
    with pytest.raises(MeasurementError, match="final stage"):
        figures(run)


def test_sign_must_agree(run):
    set_metric(run, "6_report.json", "finish__timing__hold__ws", 0.041987)
    with pytest.raises(MeasurementError, match="hold"):
        figures(run)


def test_missing_corner_fails(run):
    set_corners(run, ["setup slow 0.3541", "hold slow 1.2030", "setup fast 9.8712"])
    with pytest.raises(MeasurementError, match="hold at fast"):
        corner_slacks(run / "reports" / "6_finish_corners.rpt")


def test_garbled_line_fails(run):
    set_corners(run, ["setup slow 0.3541", "hold slow 1.2O30", "setup fast 9.8712", "hold fast -0.0420"])
    with pytest.raises(MeasurementError, match="unread line"):
        corner_slacks(run / "reports" / "6_finish_corners.rpt")


def test_other_unit_fails(run):
    path = run / "reports" / "6_finish_corners.rpt"
    path.write_text(path.read_text().replace("unit ns", "unit ps"))
    with pytest.raises(MeasurementError, match="unit ns"):
        corner_slacks(path)


def test_missing_report_fails(run):
    (run / "reports" / "6_finish_corners.rpt").unlink()
    with pytest.raises(MeasurementError, match="no per-corner report"):
        figures(run)


def test_missing_metric_fails(run):
    path = run / "logs" / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 419}))
    with pytest.raises(MeasurementError, match="no metric detailedroute__route__drc_errors"):
        figures(run)


def test_garbled_metrics_fail(run):
    path = run / "logs" / "6_report.json"
    path.write_text(path.read_text()[:-10])
    with pytest.raises(MeasurementError, match="not JSON"):
        metric(path, "finish__timing__setup__ws")


def test_metric_that_is_not_a_number_fails(run):
    set_metric(run, "5_2_route.json", "detailedroute__route__drc_errors", "N/A")
    with pytest.raises(MeasurementError, match="not a number"):
        figures(run)
