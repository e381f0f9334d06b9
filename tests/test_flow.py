# Flow bench: figure report, route DRC report and their summary

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
sys.modules["flow_run"] = flow
spec.loader.exec_module(flow)


def figures(name):
    return flow.parse_figures((CASES / name).read_text())


def test_slack_read_in_ns():
    slack = figures("figures_slow_worse.rpt")["slack"]
    assert slack[("setup_slack", "slow")] == pytest.approx(0.1841441)
    assert slack[("hold_slack", "slow")] == pytest.approx(0.0479851)
    assert slack[("setup_slack", "fast")] == pytest.approx(0.5723647)
    assert slack[("hold_slack", "fast")] == pytest.approx(0.0184928)


def test_ps_and_ns_reports_agree():
    in_ps = figures("figures_slow_worse.rpt")["slack"]
    in_ns = figures("figures_ns.rpt")["slack"]
    for key, value in in_ps.items():
        assert in_ns[key] == pytest.approx(value, abs=1e-4)
    # The same numbers read under the other unit differ by a factor of 1000
    relabelled = (CASES / "figures_ns.rpt").read_text().replace("time_unit ns", "time_unit ps")
    assert flow.parse_figures(relabelled)["slack"][("setup_slack", "slow")] == pytest.approx(0.1841e-3)


def test_worst_slow_corner():
    result = flow.summarise(figures("figures_slow_worse.rpt"), 0)
    assert result["setup_slack_ns"] == pytest.approx(0.1841441)
    assert result["setup_worst_corner"] == "slow"
    assert result["hold_slack_ns"] == pytest.approx(0.0184928)
    assert result["hold_worst_corner"] == "fast"


def test_worst_fast_corner():
    result = flow.summarise(figures("figures_fast_worse.rpt"), 0)
    assert result["setup_slack_ns"] == pytest.approx(0.1841441)
    assert result["setup_worst_corner"] == "fast"
    assert result["hold_slack_ns"] == pytest.approx(0.0184928)
    assert result["hold_worst_corner"] == "slow"


def test_negative_slack_keeps_its_sign():
    result = flow.summarise(figures("figures_negative.rpt"), 0)
    assert result["setup_slack_ns"] == pytest.approx(-0.0125)
    assert result["setup_worst_corner"] == "slow"
    assert result["hold_slack_ns"] == pytest.approx(-0.00425)
    assert result["hold_worst_corner"] == "fast"


def test_violations_add_up():
    result = flow.summarise(figures("figures_fast_worse.rpt"), 2)
    assert result["drc_violations"] == 2
    assert result["antenna_violations"] == 3
    assert result["max_slew_violations"] == 1
    assert result["max_capacitance_violations"] == 2
    assert result["max_fanout_violations"] == 6
    assert result["violations"] == 14
    assert result["cells"] == 5652
    assert result["area_um2"] == pytest.approx(698.79)


def test_clean_layout_has_no_violations():
    assert flow.summarise(figures("figures_slow_worse.rpt"), 0)["violations"] == 0


@pytest.mark.parametrize("name", ["figures_no_unit.rpt", "figures_missing_corner.rpt",
                                  "figures_garbled.rpt"])
def test_bad_figure_report_fails(name):
    with pytest.raises(flow.FlowError):
        figures(name)


def test_empty_figure_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_figures("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(tmp_path / "sinter_figures.rpt", "figure report")


def test_untimed_paths_fail():
    with pytest.raises(flow.FlowError, match="not timed"):
        flow.summarise(figures("figures_unchecked.rpt"), 0)


def test_route_drc_counted():
    report = (CASES / "route_drc_two.rpt").read_text()
    assert flow.count_route_drc(report, (CASES / "route_two.log").read_text()) == 2


def test_clean_route():
    report = (CASES / "route_drc_empty.rpt").read_text()
    assert flow.count_route_drc(report, (CASES / "route_clean.log").read_text()) == 0


def test_route_report_and_log_must_agree():
    report = (CASES / "route_drc_empty.rpt").read_text()
    with pytest.raises(flow.FlowError, match="violations"):
        flow.count_route_drc(report, (CASES / "route_two.log").read_text())


def test_unfinished_route_fails():
    report = (CASES / "route_drc_empty.rpt").read_text()
    with pytest.raises(flow.FlowError, match="no finished routing"):
        flow.count_route_drc(report, (CASES / "route_unfinished.log").read_text())


def test_garbled_drc_report_fails():
    report = (CASES / "route_drc_garbled.rpt").read_text()
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.count_route_drc(report, (CASES / "route_two.log").read_text())


def test_unplaced_cells_counted():
    assert flow.count_unplaced((CASES / "placement_failed.log").read_text()) == 3
    assert flow.count_unplaced((CASES / "placement_clean.log").read_text()) is None


def test_unplaced_count_that_disagrees_fails():
    with pytest.raises(flow.FlowError):
        flow.count_unplaced((CASES / "placement_miscounted.log").read_text())


def test_placement_failure_names_its_step(tmp_path):
    (tmp_path / "3_5_place_dp.log").write_text((CASES / "placement_clean.log").read_text())
    assert flow.placement_failure(tmp_path) is None
    (tmp_path / "4_1_cts.log").write_text((CASES / "placement_failed.log").read_text())
    assert flow.placement_failure(tmp_path) == ("4_1_cts", 3)


def test_placement_report_prints_unplaced_cells_as_violations_and_no_slack(tmp_path):
    (tmp_path / "3_5_place_dp.log").write_text((CASES / "placement_clean.log").read_text())
    assert flow.placement_report(tmp_path) is None
    (tmp_path / "4_1_cts.log").write_text((CASES / "placement_failed.log").read_text())
    lines = flow.placement_report(tmp_path)
    assert "violations = 3" in lines and "placement_violations = 3" in lines
    assert not any("slack" in line and "=" in line for line in lines)
    assert "4_1_cts" in lines[0]


def test_placement_report_with_a_miscounted_log_fails(tmp_path):
    (tmp_path / "4_1_cts.log").write_text((CASES / "placement_miscounted.log").read_text())
    with pytest.raises(flow.FlowError):
        flow.placement_report(tmp_path)
