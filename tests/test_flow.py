import pytest

from fri5t.flow import (FlowError, parse_derate_pct, parse_period, parse_route_log, parse_route_metrics,
                        parse_slack_report)

SLACK_REPORT = """\
setup_slack_ns = 0.1347
hold_slack_ns = 0.3626
unrouted_nets = 0
half_cycle_path = phase1$_DFF_PN0_/Q wlen_late$_DFF_NN0_/D 0.1347
half_cycle_path = active_q$_DFF_PN0_/Q active_late$_DFF_NN0_/D 0.1848
complete = yes
"""

SESSION_SDC = """\
###############################################################################
# Created by write_sdc
###############################################################################
current_design fri5t_seq
create_clock -name clk -period 2.5000 [get_ports {clk}]
create_generated_clock -name sense_enable -source [get_ports {clk}] -combinational [get_ports {sae}]
set_clock_uncertainty -setup 0.1000 clk
set_input_delay 0.5000 -clock [get_clocks {clk}] -max -add_delay \\
    -reference_pin [get_pins {active_late$_DFF_NN0_/CLK_N}] [get_ports {en}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 5 violations.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


# timing runs

def test_slack_report_gives_every_figure():
    figures = parse_slack_report(SLACK_REPORT)
    assert figures["setup_slack_ns"] == pytest.approx(0.1347)
    assert figures["hold_slack_ns"] == pytest.approx(0.3626)
    assert figures["unrouted_nets"] == 0
    assert figures["half_cycle"] == [
        ("phase1$_DFF_PN0_/Q", "wlen_late$_DFF_NN0_/D", pytest.approx(0.1347)),
        ("active_q$_DFF_PN0_/Q", "active_late$_DFF_NN0_/D", pytest.approx(0.1848)),
    ]


def test_slack_report_keeps_a_negative_slack():
    text = SLACK_REPORT.replace("setup_slack_ns = 0.1347", "setup_slack_ns = -0.0520")
    assert parse_slack_report(text)["setup_slack_ns"] == pytest.approx(-0.052)


@pytest.mark.parametrize("lines", [1, 2, 3, 5])
def test_truncated_slack_report_fails(lines):
    text = "\n".join(SLACK_REPORT.splitlines()[:lines])
    with pytest.raises(FlowError):
        parse_slack_report(text)


def test_slack_report_cut_inside_a_number_fails():
    with pytest.raises(FlowError):
        parse_slack_report(SLACK_REPORT[:SLACK_REPORT.index("0.3626") + 2])


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns = 0.3626", "hold_slack_ns = INF"),
    ("setup_slack_ns = 0.1347", "setup_slack_ns = 0.13.47"),
    ("unrouted_nets = 0", "unrouted_nets = none"),
    ("wlen_late$_DFF_NN0_/D 0.1347", "wlen_late$_DFF_NN0_/D"),
    ("setup_slack_ns = 0.1347\n", ""),
])
def test_garbled_slack_report_fails(old, new):
    with pytest.raises(FlowError):
        parse_slack_report(SLACK_REPORT.replace(old, new))


def test_empty_slack_report_fails():
    with pytest.raises(FlowError):
        parse_slack_report("")


# constraints read back

def test_period_and_derate_from_the_timing_run():
    assert parse_period(SESSION_SDC) == pytest.approx(2.5)
    assert parse_derate_pct(SESSION_SDC) == pytest.approx(5.0)


def test_derate_set_per_kind_and_path():
    text = "\n".join([
        "set_timing_derate -early -cell_delay 0.9500",
        "set_timing_derate -late -cell_delay 1.0700",
        "set_timing_derate -early -net_delay -data 0.9400",
        "set_timing_derate -early -net_delay -clock 0.9600",
        "set_timing_derate -late -net_delay 1.0500",
    ])
    assert parse_derate_pct(text) == pytest.approx(4.0)


def test_derate_missing_on_nets_gives_zero():
    text = "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
    assert parse_derate_pct(text) == 0.0


def test_derate_only_late_gives_zero():
    assert parse_derate_pct("set_timing_derate -late 1.0500\n") == 0.0


def test_derate_on_an_instance_is_not_global():
    text = SESSION_SDC.replace("set_timing_derate -early 0.9500",
                               "set_timing_derate -early 0.9500 [get_cells {sense_clock_gate}]")
    assert parse_derate_pct(text) == 0.0


def test_truncated_constraints_lose_the_derate_and_clock():
    text = SESSION_SDC[:SESSION_SDC.index("set_timing_derate -late")]
    assert parse_derate_pct(text) == 0.0
    with pytest.raises(FlowError):
        parse_period(SESSION_SDC[:SESSION_SDC.index("create_clock")])


@pytest.mark.parametrize("old, new", [
    ("-period 2.5000", "-period two"),
    ("-period 2.5000", ""),
])
def test_garbled_clock_fails(old, new):
    with pytest.raises(FlowError):
        parse_period(SESSION_SDC.replace(old, new))


def test_two_primary_clocks_fail():
    with pytest.raises(FlowError):
        parse_period(SESSION_SDC + "create_clock -name other -period 5.0000 [get_ports {we}]\n")


def test_virtual_clock_at_the_same_period_is_taken():
    assert parse_period(SESSION_SDC + "create_clock -name requester -period 2.5000 \n") == pytest.approx(2.5)


def test_virtual_clock_at_another_period_fails():
    with pytest.raises(FlowError):
        parse_period(SESSION_SDC + "create_clock -name requester -period 5.0000 \n")


def test_virtual_clock_alone_fails():
    text = SESSION_SDC.replace("create_clock -name clk -period 2.5000 [get_ports {clk}]",
                               "create_clock -name clk -period 2.5000")
    with pytest.raises(FlowError):
        parse_period(text)


@pytest.mark.parametrize("old, new", [
    ("-early 0.9500", "-early 0,95"),
    ("-early 0.9500", "0.9500"),
    ("-late 1.0500", "-late 1.0500 1.1000"),
])
def test_garbled_derate_fails(old, new):
    with pytest.raises(FlowError):
        parse_derate_pct(SESSION_SDC.replace(old, new))


# routing

def test_route_metrics_count():
    assert parse_route_metrics('{"detailedroute__route__drc_errors": 3, "detailedroute__route__net": 44}') == 3


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors": 3, "detailedroute__ro',
    "",
])
def test_truncated_route_metrics_fail(text):
    with pytest.raises(FlowError):
        parse_route_metrics(text)


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__net": 44}',
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 2.5}',
    '[3]',
    "drc_errors = 3",
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(FlowError):
        parse_route_metrics(text)


def test_route_log_takes_the_last_iteration():
    assert parse_route_log(ROUTE_LOG) == 0
    assert parse_route_log(ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")) == 2


def test_truncated_route_log_fails():
    with pytest.raises(FlowError):
        parse_route_log(ROUTE_LOG[:ROUTE_LOG.index("[INFO DRT-0199]")])


def test_garbled_route_log_fails():
    with pytest.raises(FlowError):
        parse_route_log(ROUTE_LOG.replace("= 5.", "= five.").replace("= 0.", "= zero."))
