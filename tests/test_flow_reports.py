"""Flow report reader tests"""

from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_sta_figures_of_each_corner():
    text = case("flow_sta.log")
    slow = reports.sta_figures(text, "slow")
    fast = reports.sta_figures(text, "fast")
    assert slow["setup_slack_ns"] == pytest.approx(1.2345)
    assert slow["hold_slack_ns"] == pytest.approx(0.0875)
    assert fast["hold_slack_ns"] == pytest.approx(-0.0125)
    assert fast["derate_early"] == pytest.approx(0.96)
    assert fast["unrouted_nets"] == 3


def test_route_counts():
    log = case("flow_route.log")
    assert reports.route_violations(log, case("flow_route_drc.rpt")) == 2
    assert reports.antenna_violations(log) == 1


def test_clean_route_has_empty_drc_report():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    assert reports.route_violations(log, "") == 0


def test_flow_figures():
    text = case("flow_sta.log")
    sta = {corner: reports.sta_figures(text, corner) for corner in ("slow", "fast")}
    figures = reports.flow_figures(sta, drc=2, antenna=1)
    assert figures["period_ns"] == 10.0
    assert figures["derate_pct"] == 4.0
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.2345)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0875)
    assert figures["setup_slack_fast_ns"] == pytest.approx(4.5678)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.0125)
    assert figures["violations"] == 6


def test_flow_figures_take_the_worst_in_both_orders():
    text = case("flow_sta.log")
    slow = reports.sta_figures(text, "slow")
    fast = reports.sta_figures(text, "fast")
    swapped = reports.flow_figures({"slow": fast, "fast": slow}, drc=0, antenna=0)
    assert swapped["derate_pct"] == 4.0
    assert swapped["violations"] == 3
    assert swapped["hold_slack_slow_ns"] == pytest.approx(-0.0125)
    late = dict(slow, derate_late=1.03)
    for pair in ({"slow": late, "fast": fast}, {"slow": fast, "fast": late}):
        assert reports.flow_figures(pair, drc=0, antenna=0)["derate_pct"] == 3.0


def test_missing_corner_raises():
    with pytest.raises(reports.ReportError, match="typical"):
        reports.sta_figures(case("flow_sta.log"), "typical")


def test_unterminated_section_raises():
    text = case("flow_sta.log").replace("== end sta ==\n== sta fast", "== sta fast")
    with pytest.raises(reports.ReportError):
        reports.sta_figures(text, "slow")


def test_missing_figure_raises():
    text = case("flow_sta.log").replace("hold_slack_ns = 0.0875\n", "")
    with pytest.raises(reports.ReportError, match="hold_slack_ns"):
        reports.sta_figures(text, "slow")


def test_garbled_figure_raises():
    text = case("flow_sta.log").replace("setup_slack_ns = 1.2345", "setup_slack_ns = INF")
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.sta_figures(text, "slow")


def test_route_log_without_count_raises():
    with pytest.raises(reports.ReportError, match="violation count"):
        reports.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_drc_report_against_log_raises():
    log = case("flow_route.log").replace("violations = 2.", "violations = 3.")
    with pytest.raises(reports.ReportError, match="3"):
        reports.route_violations(log, case("flow_route_drc.rpt"))


def test_garbled_drc_report_raises():
    garbled = case("flow_route_drc.rpt").replace("violation type:", "violation kind:", 1)
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.route_violations(case("flow_route.log"), garbled)


def test_route_log_without_antenna_check_raises():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-" not in line)
    with pytest.raises(reports.ReportError, match="antenna"):
        reports.antenna_violations(log)


def test_missing_report_raises(tmp_path):
    with pytest.raises(reports.ReportError, match="missing"):
        reports.read_text(tmp_path / "5_route_drc.rpt")
