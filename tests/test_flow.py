from pathlib import Path

import pytest

from jerstat.flow import FlowError, main, read_corners, read_drc, read_figures, read_slacks

CASES = Path(__file__).resolve().parent / "cases" / "flow"


@pytest.mark.parametrize("name, setup, hold", [
    ("worst_last.rpt", 19.53, 0.12),
    ("worst_first.rpt", -0.75, 0.08),
])
def test_worst_slack_in_either_order(name, setup, hold):
    assert read_slacks(CASES / name) == pytest.approx((setup, hold))


@pytest.mark.parametrize("name", ["garbled.rpt", "no_min.rpt", "no_paths.rpt", "other_corner.rpt",
                                  "no_slack.rpt", "twice.rpt", "absent.rpt"])
def test_bad_report_fails(name):
    with pytest.raises(FlowError):
        read_slacks(CASES / name)


def test_routing_violations():
    assert read_drc(CASES / "route.json") == 3


@pytest.mark.parametrize("name", ["route_no_count.json", "route_garbled.json", "route_text_count.json",
                                  "absent.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(FlowError):
        read_drc(CASES / name)


def test_both_corners_read():
    assert read_corners(CASES / "report.log") == {"slow", "fast"}
    with pytest.raises(FlowError):
        read_corners(CASES / "report_one_corner.log")


def test_figures_of_a_run(capsys):
    assert read_figures(CASES / "run") == {"drc_violations": 0, "setup_slack_ns": 19.53, "hold_slack_ns": 0.12}
    assert main(["--read-only", "--out", str(CASES / "run")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "drc_violations = 0", "setup_slack_ns = 19.53", "hold_slack_ns = 0.12"]


def test_missing_run_prints_no_figure(tmp_path, capsys):
    assert main(["--read-only", "--out", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert main(["--out", str(tmp_path / "run"), "--cores", "1"]) == 1
    assert " = " not in capsys.readouterr().out
