"""Flow bench: slack, window, violation and area parsing"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow as flow_bench  # noqa: E402

UNITS = """ time 1ps
 capacitance 1fF
 resistance 1kohm
"""


def path_report(start, end, kind, slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: {start}
            (rising edge-triggered flip-flop clocked by ref_clk)
Endpoint: {end} (output port clocked by ref_clk)
Path Group: ref_clk
Path Type: {kind}

  Delay    Time   Description
---------------------------------------------------------
   0.00    0.00   clock ref_clk (rise edge)
---------------------------------------------------------
{slack:15.2f}   slack ({verdict})

"""


def timing_log(setup, hold, window=(610.0, 22.0), latch=(1825.0, 29.0)):
    text = UNITS + f"worst slack max {setup}\nworst slack min {hold}\n"
    for port in ("div_rst", "pfd_rst"):
        text += path_report("pfd_rst$_DFF_PN1_", port, "max", window[0])
        text += path_report("pfd_rst$_DFF_PN1_", port, "min", window[1])
    latch_name = "cmp_gate.enable_latched$_DLATCH_N_"
    text += path_report("vote.gate$_DFFE_PN0P_", latch_name, "max", latch[0])
    text += path_report("vote.gate$_DFFE_PN0P_", latch_name, "min", latch[1])
    return text


DRC_REPORT = """violation type: Short
	srcs: net:_0101_ net:_0102_
	bbox = ( 10.1, 4.2 ) - ( 10.3, 4.25 ) on Layer M2
violation type: EOL
	srcs: net:_0200_
	bbox = ( 3.0, 7.1 ) - ( 3.1, 7.2 ) on Layer M3
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 546.
[INFO DRT-0199]   Number of violations = 15.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

FINAL_REPORT = """Cell type report:                       Count       Area
  Fill cell                              3525     401.66
  Tap cell                                253       7.38
  Sequential cell                         324     122.66
  Multi-Input combinational cell         1410     154.53
  Total                                  5512     686.23

Design area 348 um^2 46% utilization.
"""


@pytest.mark.parametrize("setup, hold", [(610.68, 18.56), (-42.5, -3.25)])
def test_slacks_of_both_signs(setup, hold):
    print(f"flow: worst slacks {setup} and {hold} read back with their signs")
    figures = flow_bench.corner_figures(timing_log(setup, hold), "slow")
    assert figures["setup"] == setup
    assert figures["hold"] == hold


def test_setup_and_hold_are_not_swapped():
    print("flow: max is setup and min is hold, whichever is printed first")
    text = UNITS + "worst slack min 18.5\nworst slack max 610.5\n"
    assert flow_bench.worst_slack(text, "max") == 610.5
    assert flow_bench.worst_slack(text, "min") == 18.5


def test_window_takes_the_worst_path_in_either_order():
    print("flow: the release window keeps the smaller slack of two reports")
    for first, second in ((40.0, 22.0), (22.0, 40.0)):
        text = (path_report("a", "div_rst", "min", first)
                + path_report("b", "div_rst", "min", second)
                + path_report("a", "div_rst", "max", 600.0))
        assert min(flow_bench.endpoint_slacks(text, "div_rst")["min"]) == 22.0


def test_negative_window_slack_is_kept():
    print("flow: a violated release window reads negative")
    figures = flow_bench.corner_figures(timing_log(100.0, -8.0, window=(610.0, -8.0)), "fast")
    assert figures["div_rst"] == (610.0, -8.0)


@pytest.mark.parametrize("value", ["INF", "-INF", "1e+30", "unconstrained"])
def test_unconstrained_slack_fails(value):
    print(f"flow: worst slack {value} is a failure")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst_slack(UNITS + f"worst slack max {value}\n", "max")


def test_missing_or_repeated_slack_fails():
    print("flow: a missing or a second worst slack line is a failure")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst_slack(UNITS + "worst slack min 12.0\n", "max")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst_slack(UNITS + "worst slack max 1.0\nworst slack max 2.0\n", "max")


def test_unit_other_than_ps_fails():
    print("flow: a log in ns is refused, so a factor of 1000 cannot pass")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.time_unit(" time 1ns\n")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.time_unit("no units here\n")


def test_untimed_window_or_latch_fails():
    print("flow: a release port or the gate's latch without a timed path is a failure")
    text = timing_log(600.0, 20.0)
    without_window = text.replace("Endpoint: pfd_rst", "Endpoint: other")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_figures(without_window, "slow")
    without_latch = text.replace("cmp_gate.enable_latched", "other_latch")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_figures(without_latch, "slow")


def test_unconstrained_endpoint_fails():
    print("flow: only cmp_clk may stand unconstrained, and a miscounted list is garbled")
    clock_only = "Warning: There is 1 unconstrained endpoint.\n  cmp_clk\n"
    assert flow_bench.corner_figures(timing_log(600.0, 20.0) + clock_only, "slow")["setup"] == 600.0
    loose = "Warning: There are 2 unconstrained endpoints.\n  cmp_clk\n  lock\n"
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_figures(timing_log(600.0, 20.0) + loose, "slow")
    miscounted = "Warning: There are 3 unconstrained endpoints.\n  cmp_clk\n  lock\n"
    with pytest.raises(flow_bench.FlowError):
        flow_bench.unconstrained_endpoints(miscounted)


def test_verdict_against_sign_fails():
    print("flow: a slack whose sign disagrees with its verdict is garbled")
    text = path_report("a", "div_rst", "min", 5.0).replace("(MET)", "(VIOLATED)")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.endpoint_slacks(text, "div_rst")


def test_route_violations_known_answer():
    print("flow: two DRC entries against a last count of two, and 1 + 2 antenna violations")
    log = ROUTE_LOG.format(last=2, nets=1, pins=2)
    assert flow_bench.route_violations(DRC_REPORT, log) == 2
    assert flow_bench.antenna_violations(log) == 3
    clean = ROUTE_LOG.format(last=0, nets=0, pins=0)
    assert flow_bench.route_violations("", clean) == 0
    assert flow_bench.antenna_violations(clean) == 0


def test_route_report_and_log_must_agree():
    print("flow: a report that disagrees with the log, a garbled report or a missing count fails")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations("", ROUTE_LOG.format(last=2, nets=0, pins=0))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations("garbled text\n", ROUTE_LOG.format(last=0, nets=0, pins=0))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_area_and_cells():
    print("flow: design area, utilisation and the cell type report")
    assert flow_bench.design_area(FINAL_REPORT) == (348.0, 46.0)
    cells = flow_bench.cell_counts(FINAL_REPORT)
    assert cells["Total"] == 5512
    assert cells["Sequential cell"] == 324
    with pytest.raises(flow_bench.FlowError):
        flow_bench.design_area("no area\n")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.cell_counts("Cell type report:\n  Fill cell   3 1.0\n")


def test_missing_file_fails(tmp_path):
    print("flow: a missing report is a failure, never a zero")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read(tmp_path / "route_drc.rpt")
