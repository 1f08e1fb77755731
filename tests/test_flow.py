"""Tests of the flow script's report readers"""

from pathlib import Path

import pytest

from flow import run
from flow.run import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# Worst slack
def test_met_setup_slack():
    assert run.worst_slack(case("worst_setup_met.rpt"), "max") == pytest.approx(1.7111)


def test_missed_hold_slack_keeps_its_sign():
    assert run.worst_slack(case("worst_hold_missed.rpt"), "min") == pytest.approx(-0.042)


def test_slack_of_the_other_check_is_not_taken():
    with pytest.raises(FlowError):
        run.worst_slack(case("worst_setup_met.rpt"), "min")
    with pytest.raises(FlowError):
        run.worst_slack(case("worst_hold_missed.rpt"), "max")


@pytest.mark.parametrize("name, kind", [("worst_setup_none.rpt", "max"), ("worst_setup_twice.rpt", "max"),
                                        ("worst_hold_garbled.rpt", "min")])
def test_unconstrained_repeated_or_garbled_slack_fails(name, kind):
    with pytest.raises(FlowError):
        run.worst_slack(case(name), kind)


def test_empty_slack_report_fails():
    with pytest.raises(FlowError):
        run.worst_slack("", "max")


# Rule check of the routed layout
def test_rule_check_counts_each_violation():
    assert run.drc_violations(case("drc_five.rpt")) == 5


def test_clean_rule_check_is_empty():
    assert run.drc_violations("") == 0


@pytest.mark.parametrize("name", ["drc_cut.rpt", "drc_garbled.rpt"])
def test_cut_or_garbled_rule_check_fails(name):
    with pytest.raises(FlowError):
        run.drc_violations(case(name))


# Slew, capacitance and fanout limits
def test_electrical_violations_count_each_pin():
    assert run.electrical_violations(case("electrical.rpt")) == 5


def test_no_electrical_violators_is_empty():
    assert run.electrical_violations("") == 0


def test_garbled_electrical_report_fails():
    with pytest.raises(FlowError):
        run.electrical_violations(case("electrical_garbled.rpt"))


# Antenna rule
def test_antenna_count_is_the_nets():
    assert run.antenna_violations(case("antennas.log")) == 3


def test_log_without_antenna_count_fails():
    with pytest.raises(FlowError):
        run.antenna_violations(case("drc_five.rpt"))


# Constraints that leave paths out
def test_unconstrained_paths_are_listed():
    warnings = run.unconstrained(case("check_setup_unconstrained.rpt"))
    assert len(warnings) == 4
    assert "sync[0]$_DFF_PP0_/D" in warnings


def test_clean_check_setup_lists_nothing():
    assert run.unconstrained("\n") == []


# Cells, areas and period
def test_layout_figures():
    figures = run.layout_figures(case("layout.rpt"))
    assert figures == {"cell_count": 1146, "cell_area_um2": 14852.7, "core_area_um2": 39343.4}


@pytest.mark.parametrize("text", [case("layout_no_core.rpt"), case("layout.rpt") + "cells: many\n", ""])
def test_incomplete_or_garbled_layout_report_fails(text):
    with pytest.raises(FlowError):
        run.layout_figures(text)


def test_clock_period():
    assert run.clock_period(case("period.rpt")) == pytest.approx(10.0)


@pytest.mark.parametrize("text", [case("period_garbled.rpt"), "period -10\n", ""])
def test_garbled_clock_period_fails(text):
    with pytest.raises(FlowError):
        run.clock_period(text)


# One net in the SPEF form that the flow writes
PARASITICS = """\
*SPEF "ieee 1481-1999"
*DESIGN "trim_search"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET net31 0.00836
*CONN
*I input31:X O
*I _1313_:A I
*CAP
1 input31:X 0.00418
2 _1313_:A 0.00418
*RES
1 input31:X _1313_:A 12.5
*END
"""


# Parasitics at a corner
def test_capacitance_scale_goes_into_the_unit():
    text = run.scaled_spef(PARASITICS, 1.12)
    assert "*C_UNIT 1.12 PF" in text
    assert "*C_UNIT 1 PF" not in text
    assert "1 input31:X 0.00418" in text


def test_parasitics_without_unit_or_nets_fail():
    with pytest.raises(FlowError):
        run.scaled_spef(PARASITICS.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"), 0.88)
    with pytest.raises(FlowError):
        run.scaled_spef(PARASITICS.split("*D_NET")[0], 0.88)


# The flow's own tools
def test_flow_without_its_folder_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError):
        run.tools()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError):
        run.tools()
