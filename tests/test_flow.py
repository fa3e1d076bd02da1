# ============================================================================
# test_flow.py  flow bench figures against known report folders
# ============================================================================
import pytest

from measure.flow import DESIGN, measure
from measure.waveform import MeasureError
from tests.cases.commands import post_command
from tests.cases.flow_runs import FAST, SDC, SLOW, figures_report, flow_run


def test_run_of_this_machine(tmp_path):
    figures = measure(flow_run(tmp_path))
    assert figures == {"violations": 0, "slack_slow_ns": 0.2773, "slack_fast_ns": 0.1162}


def test_violations_add_up(tmp_path):
    figures = measure(flow_run(tmp_path, unrouted=1, drc=3, antenna=5))
    assert figures["violations"] == 9


@pytest.mark.parametrize("setup, hold, worst", [(-0.5, 0.2, -0.5), (0.5, -0.2, -0.2)])
def test_worse_of_setup_and_hold(tmp_path, setup, hold, worst):
    slacks = {"slow": {"setup": setup, "hold": hold}, "fast": dict(FAST)}
    figures = measure(flow_run(tmp_path, slacks=slacks))
    assert figures["slack_slow_ns"] == pytest.approx(worst, abs=1e-9)
    assert figures["slack_fast_ns"] == pytest.approx(FAST["hold"], abs=1e-9)


@pytest.mark.parametrize("slow, fast", [(0.3, 0.8), (0.8, 0.3)])
def test_corners_kept_apart(tmp_path, slow, fast):
    slacks = {"fast": {"setup": 100.0, "hold": fast}, "slow": {"setup": 90.0, "hold": slow}}
    figures = measure(flow_run(tmp_path, slacks=slacks))
    assert figures["slack_slow_ns"] == pytest.approx(slow, abs=1e-9)
    assert figures["slack_fast_ns"] == pytest.approx(fast, abs=1e-9)


def test_negative_slack_printed_with_its_sign(tmp_path):
    slacks = {"slow": {"setup": -1.25, "hold": 0.2}, "fast": dict(FAST)}
    result = post_command("flow", flow_run(tmp_path, slacks=slacks))
    assert result.returncode == 0, result.stderr
    assert "slack_slow_ns = -1.2500" in result.stdout.splitlines()
    assert "violations = 0" in result.stdout.splitlines()


def test_report_against_flow_worst(tmp_path):
    run = flow_run(tmp_path, final={"setup": SLOW["setup"], "hold": 0.05})
    with pytest.raises(MeasureError, match="hold slack"):
        measure(run)


@pytest.mark.parametrize("text, message", [
    ("", "no setup or hold slack at corner slow"),
    (figures_report({"slow": SLOW}), "at corner fast"),
    (figures_report({"slow": SLOW, "fast": {"setup": 1.0}}), "no hold slack at corner fast"),
    ("corner slow\nsetup 1.0\nhold 0.1\ncorner fast\nsetup 1.0\nhold 0.1\n", "unrouted"),
    (figures_report({"slow": SLOW, "fast": FAST}).replace("0.1162", "nan"), "not finite"),
    (figures_report({"slow": SLOW, "fast": FAST}).replace("0.1162", "0.11x"), "not a number"),
    (figures_report({"slow": SLOW, "fast": FAST}).replace("hold 0.2773", "hold = 0.2773"),
     "unreadable"),
    (figures_report({"slow": SLOW, "fast": FAST}, unrouted="2.5"), "not a count"),
    ("setup 1.0\n" + figures_report({"slow": SLOW, "fast": FAST}), "before any corner"),
    (figures_report({"slow": SLOW, "fast": FAST}) + "corner slow\n", "given twice"),
])
def test_garbled_report_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure(flow_run(tmp_path, report=text))


def test_missing_report_fails(tmp_path):
    run = flow_run(tmp_path)
    (run / "reports" / DESIGN / "6_figures.rpt").unlink()
    result = post_command("flow", run)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "file not found" in result.stderr


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json"])
def test_missing_metrics_fail(tmp_path, name):
    run = flow_run(tmp_path)
    (run / "logs" / DESIGN / name).unlink()
    with pytest.raises(MeasureError, match="file not found"):
        measure(run)


@pytest.mark.parametrize("name, text, message", [
    ("5_2_route.json", '{"detailedroute__route__drc_errors": 0', "not JSON"),
    ("5_2_route.json", '{"detailedroute__antenna__violating__nets": 0}', "no detailedroute"),
    ("5_2_route.json", '{"detailedroute__route__drc_errors": "none", '
                       '"detailedroute__antenna__violating__nets": 0}', "not a number"),
    ("5_2_route.json", '{"detailedroute__route__drc_errors": -1, '
                       '"detailedroute__antenna__violating__nets": 0}', "not a count"),
    ("6_report.json", "[]", "not a table"),
])
def test_garbled_metrics_fail(tmp_path, name, text, message):
    run = flow_run(tmp_path)
    (run / "logs" / DESIGN / name).write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure(run)


@pytest.mark.parametrize("sdc, message", [
    (SDC.replace("set_timing_derate -late 1.0500\n", ""), "no late derate"),
    (SDC.replace("-early 0.9500", "-early 0.9000"), "early derate 0.9, not 0.95"),
    (SDC.replace("-late 1.0500", "-late 1.0500x"), "not a number"),
])
def test_final_sdc_without_the_derate_fails(tmp_path, sdc, message):
    with pytest.raises(MeasureError, match=message):
        measure(flow_run(tmp_path, sdc=sdc))


def test_missing_final_sdc_fails(tmp_path):
    run = flow_run(tmp_path)
    (run / "results" / DESIGN / "6_1_fill.sdc").unlink()
    with pytest.raises(MeasureError, match="file not found"):
        measure(run)
