import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# SLACK

def test_worst_slack_of_both_corners():
    setup, hold = flow.corner_slack(case("flow_slack.rpt"))
    assert setup == pytest.approx(-0.3120, abs=1e-6)
    assert hold == pytest.approx(0.1146, abs=1e-6)


def test_worst_slack_with_the_corners_swapped():
    setup, hold = flow.corner_slack(case("flow_slack_swapped.rpt"))
    assert setup == pytest.approx(-0.3120, abs=1e-6)
    assert hold == pytest.approx(0.1146, abs=1e-6)


@pytest.mark.parametrize("name", ["flow_slack_missing.rpt", "flow_slack_garbled.rpt", "flow_slack_untimed.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack("")


def test_corner_given_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case("flow_slack.rpt") + "fast hold 0.5000\n")


def test_final_slack_must_match_the_corner_report():
    flow.check_final_slack(case("flow_final.json"), -0.3120, 0.1146)
    with pytest.raises(flow.FlowError):
        flow.check_final_slack(case("flow_final.json"), 0.3120, 0.1146)
    with pytest.raises(flow.FlowError):
        flow.check_final_slack('{"finish__timing__setup__ws": -0.312}', -0.3120, 0.1146)


# VIOLATIONS

def test_violations_add_drc_and_antenna():
    # The antenna count is written twice, after repair the last one holds.
    assert flow.route_violations(case("flow_route.json"), case("flow_drc.rpt")) == 5


def test_clean_route_has_no_violations():
    assert flow.route_violations(case("flow_route_clean.json"), case("flow_drc_empty.rpt")) == 0


def test_drc_report_must_match_the_metric():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route.json"), case("flow_drc_empty.rpt"))
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_clean.json"), case("flow_drc.rpt"))


@pytest.mark.parametrize("name", ["flow_route_no_antenna.json", "flow_route_cut.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name), case("flow_drc_empty.rpt"))


def test_negative_count_fails():
    text = '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": -1}'
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, "")


# WORK FOLDER

def flow_outputs(work, slack="flow_slack.rpt"):
    logs = work / "logs" / flow.STAGE_PATH
    reports = work / "reports" / flow.STAGE_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_final.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    return logs, reports


def test_figures_of_a_work_folder(tmp_path):
    flow_outputs(tmp_path)
    violations, setup, hold = flow.figures(tmp_path)
    assert violations == 5
    assert setup == pytest.approx(-0.3120, abs=1e-6)
    assert hold == pytest.approx(0.1146, abs=1e-6)


@pytest.mark.parametrize("missing", ["logs/5_2_route.json", "logs/6_report.json",
                                     "reports/5_route_drc.rpt", "reports/6_corner_slack.rpt"])
def test_missing_output_fails(tmp_path, missing):
    flow_outputs(tmp_path)
    folder, name = missing.split("/")
    (tmp_path / folder / flow.STAGE_PATH / name).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_main_prints_no_figure_when_the_flow_fails(tmp_path, monkeypatch, capsys):
    def broken(work):
        raise flow.FlowError("the flow failed")

    monkeypatch.setattr(flow, "run_flow", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""
