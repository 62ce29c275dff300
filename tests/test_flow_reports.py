import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402
from reports import ReportError  # noqa: E402

# Captured from tx_logic runs of the stock flow: route_drc_61.rpt and route_61.log with the detailed route
# stopped after its second iteration (DETAILED_ROUTE_ARGS = -droute_end_iter 1), the log cut to its
# iterations and the run folder's path replaced by WORK_HOME; the others from the measurement sessions
# of a complete run, held_slow.sdc cut to its head, its false paths and its derates.
CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# measurement sessions

def test_timing_report_in_ns():
    values = reports.measured("unannotated_loaded_drivers 0\nsetup_slack_seconds -2.5e-11\nhold_slack_seconds 1.2e-11\n", "timing")
    assert values == pytest.approx({"setup_slack_ns": -0.025, "hold_slack_ns": 0.012})


def test_timing_report_captured():
    values = reports.measured(case("timing_slow.txt"), "timing")
    assert values["setup_slack_ns"] == pytest.approx(-0.18478, abs=1e-5)
    assert values["hold_slack_ns"] == pytest.approx(0.043874, abs=1e-6)


def test_power_session_report():
    assert reports.measured(case("power_typical.txt"), "power") == {"cells": 3575, "area_um2": pytest.approx(496.1574)}


@pytest.mark.parametrize("text", [
    "",
    "unannotated_loaded_drivers 0\nsetup_slack_seconds -2.5e-11\n",
    "unannotated_loaded_drivers 0\nsetup_slack_seconds -2.5e-11\nhold_slack_seconds\n",
    "unannotated_loaded_drivers 0\nsetup_slack_seconds -2.5e-11\nhold_slack_seconds 1e-11 ps\n",
    "unannotated_loaded_drivers 0\nsetup_slack_seconds -2.5e-11\nhold_slack_seconds 1e-11\nhold_slack_seconds 2e-11\n",
    "unannotated_loaded_drivers 0\nsetup_slack_seconds 1.0000000150474662e+30\nhold_slack_seconds 1e-11\n",
    "unannotated_loaded_drivers 3\nsetup_slack_seconds -2.5e-11\nhold_slack_seconds 1e-11\n",
    "unannotated_loaded_drivers 0\nsetup_slack_seconds nan\nhold_slack_seconds 1e-11\n",
    "unannotated_loaded_drivers 0\nsetup_slack_seconds -2.5e-11\nhold_slack_seconds 1e-11\nError: crashed\n",
])
def test_timing_report_refused(text):
    with pytest.raises(ReportError):
        reports.measured(text, "timing")


@pytest.mark.parametrize("text", ["unannotated_loaded_drivers 0\ncells 0\narea_um2 1.5\n",
                                  "unannotated_loaded_drivers 0\ncells 12.5\narea_um2 1.5\n",
                                  "unannotated_loaded_drivers 0\ncells 12\n"])
def test_power_session_report_refused(text):
    with pytest.raises(ReportError):
        reports.measured(text, "power")


# derate

def test_derate_captured():
    assert reports.derate_pct(case("held_slow.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("lines, percent", [
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"], 5.0),
    (["set_timing_derate -late 1.1000", "set_timing_derate -early 0.9700"], 3.0),
    (["set_timing_derate -early 0.9000", "set_timing_derate -late 1.0200"], 2.0),
    (["set_timing_derate -late 1.0500"], 0.0),
    ([], 0.0),
    (["set_timing_derate -early 1.0500", "set_timing_derate -late 1.0500"], -5.0),
])
def test_derate_smaller_side(lines, percent):
    assert reports.derate_pct("\n".join(["current_design tx_logic", *lines])) == pytest.approx(percent)


@pytest.mark.parametrize("line", ["set_timing_derate -early -cell_delay 0.9500",
                                  "set_timing_derate -late 1.0500 [get_cells x]",
                                  "set_timing_derate -early"])
def test_derate_partial_refused(line):
    with pytest.raises(ReportError):
        reports.derate_pct(f"set_timing_derate -early 0.9500\n{line}\n")


# route

def test_drc_report_captured():
    assert reports.drc_markers(case("route_drc_61.rpt")) == 61


def test_drc_report_empty():
    assert reports.drc_markers("") == 0


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) - (1.5, 2.5) on Layer M2\nrouting aborted\n",
    "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) on Layer M2\n",
])
def test_drc_report_garbled(text):
    with pytest.raises(ReportError):
        reports.drc_markers(text)


def test_route_log_last_iteration():
    assert reports.route_log(case("route_61.log")) == (61, 0)


def test_route_violations_with_antenna():
    log = case("route_61.log").replace("Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\nDesign",
                                       "Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\nDesign")
    assert reports.route_violations(case("route_drc_61.rpt"), log) == 64


def test_route_report_and_log_disagree():
    with pytest.raises(ReportError):
        reports.route_violations(case("route_drc_61.rpt"), case("route_61.log").replace("= 61.", "= 60."))


@pytest.mark.parametrize("cut", ["Number of violations", "Found 0 net violations"])
def test_route_log_missing(cut):
    text = "\n".join(line for line in case("route_61.log").splitlines() if cut not in line)
    with pytest.raises(ReportError):
        reports.route_log(text)


# power

def test_power_captured():
    assert reports.total_power_w(case("power_tt.rpt")) == pytest.approx(2.23e-3)


@pytest.mark.parametrize("change", [("(Watts)", "(mW)"),
                                    ("Total                  1.59e-03", "Total                  2.59e-03"),
                                    ("Total ", "Sum ")])
def test_power_garbled(change):
    with pytest.raises(ReportError):
        reports.total_power_w(case("power_tt.rpt").replace(*change))


def test_power_two_totals():
    text = case("power_tt.rpt")
    with pytest.raises(ReportError):
        reports.total_power_w(text + text)


# run times

def test_elapsed_minutes():
    wall, cpu, memory = reports.elapsed(
        "Elapsed time: 4:15.11[h:]min:sec. CPU time: user 805.77 sys 25.61 (325%). Peak memory: 2275920KB.")
    assert (wall, cpu, memory) == pytest.approx((255.11, 831.38, 2222.58), abs=0.01)


def test_elapsed_hours():
    wall, _, _ = reports.elapsed(
        "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 1.0 sys 0.5 (99%). Peak memory: 1024KB.")
    assert wall == pytest.approx(3723.5)


def test_elapsed_missing():
    with pytest.raises(ReportError):
        reports.elapsed(case("route_61.log").replace("Elapsed time", "Time"))


def test_make_variable():
    text = "make: entering\nWC_NLDM_LIB_FILES: /a/slow1.lib.gz /a/slow2.lib\n"
    assert reports.make_variable(text, "WC_NLDM_LIB_FILES") == ["/a/slow1.lib.gz", "/a/slow2.lib"]


@pytest.mark.parametrize("text", ["", "WC_NLDM_LIB_FILES: \n", "BC_NLDM_LIB_FILES: /a/fast.lib\n"])
def test_make_variable_missing(text):
    with pytest.raises(ReportError):
        reports.make_variable(text, "WC_NLDM_LIB_FILES")


# worst over the tops

BASE = {"route_violations": 0, "setup_slack_slow_ns": 0.1, "hold_slack_slow_ns": 0.05, "setup_slack_fast_ns": 0.3,
        "hold_slack_fast_ns": 0.02, "derate_pct": 5.0}


@pytest.mark.parametrize("name, better, worse", [
    ("route_violations", 0, 3),
    ("setup_slack_slow_ns", 0.2, -0.1),
    ("hold_slack_slow_ns", 0.04, 0.01),
    ("setup_slack_fast_ns", 0.3, -0.02),
    ("hold_slack_fast_ns", 0.02, -0.005),
    ("derate_pct", 5.0, 4.0),
])
def test_worst_in_both_orders(name, better, worse):
    first, second = BASE | {name: worse}, BASE | {name: better}
    assert reports.worst({"tx_logic": first, "rx_logic": second})[name] == worse
    assert reports.worst({"tx_logic": second, "rx_logic": first})[name] == worse


def test_worst_of_one_top():
    assert reports.worst({"tx_logic": BASE}) == BASE


def test_worst_missing_figure():
    partial = {key: value for key, value in BASE.items() if key != "hold_slack_fast_ns"}
    with pytest.raises(ReportError):
        reports.worst({"tx_logic": BASE, "rx_logic": partial})
    with pytest.raises(ReportError):
        reports.worst({})


# rows

def test_flow_rows_of_the_limits():
    rows = reports.flow_rows(tomllib.loads((ROOT / "signoff" / "slice.limits.toml").read_text()))
    assert {row["name"]: row["figure"] for row in rows} == {
        "flow_route": "route_violations", "flow_setup_slow": "setup_slack_slow_ns", "flow_hold_slow": "hold_slack_slow_ns",
        "flow_setup_fast": "setup_slack_fast_ns", "flow_hold_fast": "hold_slack_fast_ns", "flow_derate": "derate_pct"}


def test_flow_rows_refused():
    with pytest.raises(ReportError):
        reports.flow_rows({"spec": [{"name": "x", "figure": "flow.cells", "max": 3}]})
    with pytest.raises(ReportError):
        reports.flow_rows({"spec": [{"name": "x", "figure": "logic.failures", "max": 0}]})


ROWS = [{"name": "flow_route", "figure": "route_violations", "max": 0},
        {"name": "flow_hold_fast", "figure": "hold_slack_fast_ns", "min": 0},
        {"name": "flow_derate", "figure": "derate_pct", "min": 5}]


def test_failing_rows():
    assert reports.failing_rows(BASE | {"route_violations": 0, "hold_slack_fast_ns": 0.0}, ROWS) == []
    assert reports.failing_rows(BASE | {"route_violations": 1}, ROWS) == ["flow_route"]
    assert reports.failing_rows(BASE | {"hold_slack_fast_ns": -0.001, "derate_pct": 4.99}, ROWS) == ["flow_hold_fast", "flow_derate"]


# ports

def test_ports_without_delay_captured():
    assert reports.ports_without_delay(case("ports_slow.txt")) == ["reset"] + [f"sideband_in[{bit}]" for bit in range(8)]


def test_ports_all_covered_by_false_paths():
    assert reports.unconstrained_ports(case("ports_slow.txt"), case("held_slow.sdc")) == []
    assert reports.unconstrained_ports("", case("held_slow.sdc")) == []


def test_port_without_false_path():
    held = case("held_slow.sdc").replace("    -from [list [get_ports {reset}]\\\n           [get_ports {sideband_in[0]}]",
                                         "    -from [list [get_ports {sideband_in[0]}]")
    assert "reset" not in reports.false_path_ports(held)
    assert reports.unconstrained_ports(case("ports_slow.txt"), held) == ["reset"]


def test_output_port_without_delay():
    check = "Warning: There is 1 output port missing set_output_delay.\n  lane_bits[3]\n"
    assert reports.unconstrained_ports(check, case("held_slow.sdc")) == ["lane_bits[3]"]


def test_partial_false_path_covers_nothing():
    assert reports.false_path_ports("set_false_path -from [get_ports {reset}] -to [get_clocks {clk2}]\n") == []
    assert reports.false_path_ports("set_false_path -hold -from [get_ports {reset}]\n") == []
    assert reports.false_path_ports("set_false_path -from [get_ports {reset}]\n") == ["reset"]


@pytest.mark.parametrize("text", ["Warning: There are 2 input ports missing set_input_delay.\n  reset\n",
                                  "  reset\n",
                                  "Warning: There is 1 input port missing set_output_delay.\n  reset\n",
                                  "Warning: There is 1 input port missing set_input_delay.\n  reset\nsomething else\n"])
def test_ports_report_garbled(text):
    with pytest.raises(ReportError):
        reports.ports_without_delay(text)
