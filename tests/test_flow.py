# ------------------------------------------------------------------------------
# test_flow.py   flow report parsing and worst-corner choice
# ------------------------------------------------------------------------------

import pytest

from mastic.flow import (
    FlowError, flow_variables, listed_violations, netlist_counts, power_modes, read_report,
    route_violations, same_counts, worst, worst_slacks,
)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 54 violations.
    elapsed time = 00:00:03, memory = 251.62 (MB).
[INFO DRT-0199]   Number of violations = 93.
Viol/Layer        met1    via   met2   met4
Metal Spacing       14      0     10      1
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 20 violations.
[INFO DRT-0199]   Number of violations = 20.
[INFO DRT-0195] Start 3rd optimization iteration.
    Completing 100% with {last} violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0267] cpu time = 00:00:00, elapsed time = 00:00:00, memory = 609.79 (MB)
"""

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk
\tbbox = (34.3400, 27.4700) - (34.5900, 27.7250) on Layer met2
violation type: Short
\tsrcs: net:phase\\[1\\] net:state\\[0\\]
\tbbox = (34.5850, 23.4050) - (34.8750, 23.5000) on Layer met1
violation type: Metal Spacing
\tsrcs: net:state\\[0\\]
\tbbox = (27.2250, 9.4650) - (27.5150, 9.5600) on Layer met1
"""

TIMING_REPORT = """\
corner fast
Startpoint: comp (input port clocked by clk)
Endpoint: comp_pipe[0]$_DFF_PN0_
                                        0.9354   data required time
                                       -1.3257   data arrival time
-------------------------------------------------------------------------------------
                                        0.3904   slack (MET)


worst slack max {setup}
worst slack min {hold}
"""

NETLIST_REPORT = """\
corner slow
cell _135_
cell voted_a[0]$_DFF_PN0_
cell voted_b[0]$_DFF_PN0_
cell voted_c[0]$_DFF_PN0_
cell voted_a[10]$_DFF_PN0_
cell base[3]$_DFFE_PN0P_
cell clkbuf_0_clk
cell gate.clock_gate
register voted_a[0]$_DFF_PN0_
register voted_b[0]$_DFF_PN0_
register voted_c[0]$_DFF_PN0_
register voted_a[10]$_DFF_PN0_
register base[3]$_DFFE_PN0P_
clock_gate gate.clock_gate
Startpoint: voted_a[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
worst slack max 26.1342
"""

MAKE_OUTPUT = """\
make: Entering directory '/opt/orfs/flow'
RESULTS_DIR: /tmp/run/orfs/results/sky130hd/mastic_cal/base
SLOW_LIB_FILES: /pdk/sky130_fd_sc_hd__ss_100C_1v60.lib
EMPTY_FILES: 
make: Leaving directory '/opt/orfs/flow'
"""


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_last_router_pass_gives_the_count():
    assert route_violations(ROUTE_LOG.format(last=0)) == 0
    assert route_violations(ROUTE_LOG.format(last=7)) == 7


def test_router_log_without_count_fails():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(FlowError):
        route_violations(ROUTE_LOG.format(last="many"))


def test_drc_report_lists_each_violation_once():
    assert listed_violations(DRC_REPORT) == 3
    assert listed_violations("") == 0


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_report_gives_setup_and_hold_slack():
    slacks = worst_slacks(TIMING_REPORT.format(setup="31.0305", hold="0.1592"))
    assert slacks["max"] == pytest.approx(31.0305)
    assert slacks["min"] == pytest.approx(0.1592)


def test_negative_slack_keeps_its_sign():
    slacks = worst_slacks(TIMING_REPORT.format(setup="-2.5000", hold="-0.0300"))
    assert slacks["max"] == pytest.approx(-2.5)
    assert slacks["min"] == pytest.approx(-0.03)


def test_missing_slack_line_fails():
    text = TIMING_REPORT.format(setup="31.0305", hold="0.1592")
    for line in ("worst slack max 31.0305\n", "worst slack min 0.1592\n"):
        with pytest.raises(FlowError):
            worst_slacks(text.replace(line, ""))
    with pytest.raises(FlowError):
        worst_slacks("")


def test_garbled_or_untimed_slack_fails():
    for setup in ("31.03.05", "INF", "nan", "1e+30"):
        with pytest.raises(FlowError):
            worst_slacks(TIMING_REPORT.format(setup=setup, hold="0.1592"))


def test_repeated_slack_line_fails():
    text = TIMING_REPORT.format(setup="31.0305", hold="0.1592") + "worst slack min 5.0\n"
    with pytest.raises(FlowError):
        worst_slacks(text)


def test_worst_corner_is_the_smallest_slack_in_either_order():
    assert worst({"slow": 0.39, "fast": 0.16}) == ("fast", 0.16)
    assert worst({"slow": 0.16, "fast": 0.39}) == ("slow", 0.16)
    assert worst({"slow": -1.2, "fast": 0.4}) == ("slow", -1.2)
    assert worst({"slow": 0.4, "fast": -1.2}) == ("fast", -1.2)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst({})


# ------------------------------------------------------------------------------
# Cells and flops of the routed netlist
# ------------------------------------------------------------------------------

def test_cells_flops_and_voted_copies_are_counted():
    assert netlist_counts(NETLIST_REPORT) == {"cells": 8, "flops": 5, "voted_flops": 4,
                                              "clock_gates": 1}


def test_merged_copies_lower_the_voted_count():
    merged = "".join(line + "\n" for line in NETLIST_REPORT.splitlines()
                     if not line.endswith(("voted_b[0]$_DFF_PN0_", "voted_c[0]$_DFF_PN0_")))
    assert netlist_counts(merged) == {"cells": 6, "flops": 3, "voted_flops": 2,
                                      "clock_gates": 1}


def test_voted_count_takes_only_the_copy_registers():
    text = NETLIST_REPORT + "cell voted_next[0]\ncell voted_d[0]\nregister voted_d[0]\n"
    assert netlist_counts(text)["voted_flops"] == 4


def test_missing_repeated_or_stray_netlist_lines_fail():
    without_registers = "".join(line + "\n" for line in NETLIST_REPORT.splitlines()
                                if not line.startswith("register "))
    without_cells = "".join(line + "\n" for line in NETLIST_REPORT.splitlines()
                            if not line.startswith("cell "))
    for text in (without_registers, without_cells, "",
                 NETLIST_REPORT + "register base[3]$_DFFE_PN0P_\n",
                 NETLIST_REPORT + "cell _135_\n",
                 NETLIST_REPORT + "register phase[0]$_DFFE_PN0P_\n",
                 NETLIST_REPORT + "clock_gate gate.other\n"):
        with pytest.raises(FlowError):
            netlist_counts(text)


def test_corners_must_list_the_same_netlist_in_either_order():
    full = {"cells": 228, "flops": 74, "voted_flops": 36, "clock_gates": 1}
    merged = {"cells": 200, "flops": 50, "voted_flops": 12, "clock_gates": 1}
    assert same_counts({"slow": full, "fast": dict(full)}) == full
    with pytest.raises(FlowError):
        same_counts({"slow": full, "fast": merged})
    with pytest.raises(FlowError):
        same_counts({"slow": merged, "fast": full})
    with pytest.raises(FlowError):
        same_counts({})


# ------------------------------------------------------------------------------
# Flow variables and files
# ------------------------------------------------------------------------------

def test_flow_variables_are_read_from_make():
    values = flow_variables(MAKE_OUTPUT, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert values["RESULTS_DIR"] == "/tmp/run/orfs/results/sky130hd/mastic_cal/base"
    assert values["SLOW_LIB_FILES"].endswith("ss_100C_1v60.lib")


def test_missing_or_empty_flow_variable_fails():
    for name in ("FAST_LIB_FILES", "EMPTY_FILES"):
        with pytest.raises(FlowError):
            flow_variables(MAKE_OUTPUT, [name])


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read_report(tmp_path / "5_route_drc.rpt")


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

POWER_TABLE = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential         2.073136e-06 0.000000e+00 9.498601e-10 2.074086e-06  75.6%
Clock              6.694478e-07 0.000000e+00 9.386834e-11 6.695417e-07  24.4%
----------------------------------------------------------------
Total              {total} 0.000000e+00 1.783383e-09 {total}  100.0%
"""


def power_report(asleep="2.744380e-06", awake="1.200000e-04", gated="0.00000e+00"):
    text = "clock_gate gate.clock_gate\n"
    for mode, total, density in (("asleep", asleep, gated), ("awake", awake, "5.00000e+07")):
        text += f"mode {mode}\n"
        text += f"clock_activity sleep_pipe[0]$_DFF_P_ 5.00000e+07\n"
        text += f"clock_activity sleep_pipe[1]$_DFF_P_ 5.00000e+07\n"
        text += f"clock_activity voted_a[0]$_DFF_PN0_ {density}\n"
        text += POWER_TABLE.format(total=total)
    return text


def test_power_and_clocked_flops_of_each_mode():
    modes = power_modes(power_report(), 3)
    assert modes["asleep"] == {"power": pytest.approx(2.74438e-06), "clocked": 2}
    assert modes["awake"] == {"power": pytest.approx(1.2e-04), "clocked": 3}


def test_a_gated_flop_clocked_in_sleep_counts_as_free():
    assert power_modes(power_report(gated="5.00000e+07"), 3)["asleep"]["clocked"] == 3


@pytest.mark.parametrize("text, flops", [
    (power_report(), 4),
    (power_report().replace("mode awake", "mode asleep"), 3),
    (power_report().replace("mode awake\n", ""), 3),
    (power_report(asleep="nan"), 3),
    (power_report(asleep="0.000000e+00"), 3),
    (power_report().replace("Total", "Sum"), 3),
    (power_report().replace("voted_a[0]$_DFF_PN0_ 5.00000e+07", "voted_a[0]$_DFF_PN0_ 0.0"), 3),
    ("", 3),
])
def test_missing_or_garbled_power_report_fails(text, flops):
    with pytest.raises(FlowError):
        power_modes(text, flops)
