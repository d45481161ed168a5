"""Flow report reader tests"""

from pathlib import Path

import pytest

from flow import reports, run_flow

CASES = Path(__file__).parent / "cases"

SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "sumlux_logic"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _0000_
*2 _0001_

*PORTS
ck100 I

*D_NET *1 0.0005
*CONN
*I *10:D I *D sg13g2_dfrbpq_1
*I *11:Y O *D sg13g2_a21oi_1
*CAP
1 *10:D 0.0001
2 *1:8 0.0002
3 *1:8 *2:4 0.0002
*RES
1 *11:Y *1:8 41.5
2 *1:8 *10:D 40
*END

*D_NET *2 0.0002
*CONN
*P ck100 I
*I *12:A I *L 0.002
*CAP
1 *2:4 0.0002
*RES
1 ck100 *12:A 20
*END
"""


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


def test_spef_scaled_at_each_net():
    scaled, nets = reports.scale_spef(SPEF, resistance=1.5, capacitance=2.0)
    lines = scaled.splitlines()
    assert nets == 2
    assert "*D_NET *1 0.001" in lines and "*D_NET *2 0.0004" in lines
    assert "3 *1:8 *2:4 0.0004" in lines
    assert "1 *11:Y *1:8 62.25" in lines and "1 ck100 *12:A 30" in lines
    assert "*I *12:A I *L 0.002" in lines
    assert "ck100 I" in lines and "*C_UNIT 1 PF" in lines


def test_spef_unscaled_is_unchanged():
    scaled, _ = reports.scale_spef(SPEF, resistance=1.0, capacitance=1.0)
    assert [line.split() for line in scaled.splitlines()] == \
        [line.split() for line in SPEF.splitlines()]


def test_spef_garbled_value_raises():
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.scale_spef(SPEF.replace("2 *1:8 *10:D 40", "2 *1:8 *10:D 40k"), 1.2, 1.2)


def test_spef_stray_line_raises():
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.scale_spef(SPEF.replace("*CAP\n1 *2:4", "*CAP\n*C 1.0 2.0\n1 *2:4"), 1.2, 1.2)


def test_spef_truncated_raises():
    truncated = SPEF[:SPEF.rindex("*END")]
    with pytest.raises(reports.ReportError, match="no \\*END"):
        reports.scale_spef(truncated, 1.2, 1.2)
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.scale_spef(SPEF.replace("*END\n\n*D_NET *2", "\n*D_NET *2"), 1.2, 1.2)


def test_spef_without_nets_raises():
    with pytest.raises(reports.ReportError, match="no nets"):
        reports.scale_spef(SPEF[:SPEF.index("*D_NET")], 1.2, 1.2)
    with pytest.raises(reports.ReportError, match="header"):
        reports.scale_spef("", 1.2, 1.2)


def test_wire_rc_from_the_process_figures():
    resistance, capacitance = run_flow.WIRE_RC["slow"]
    assert resistance == pytest.approx(135 / 110) and capacitance == pytest.approx(82 / 68)
    resistance, capacitance = run_flow.WIRE_RC["fast"]
    assert resistance == pytest.approx(85 / 110) and capacitance == pytest.approx(54 / 68)
    assert set(run_flow.WIRE_RC) == set(run_flow.LIBERTY)
