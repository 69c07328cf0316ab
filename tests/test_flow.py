import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402


def timer_output(lines, complete=True):
    text = "Startpoint: counter.cycles[0]$_DFF_PN0_\n                 19.442   slack (MET)\n" + "\n".join(lines) + "\n"
    return text + (flow.END_MARK + "\n" if complete else "")


def test_slacks_known_answer():
    text = timer_output(["slack max 0.8125 counter.cycles[13]$_DFF_PN0_/D",
                         "slack min 0.2648 logic_core.rst_meta$_DFF_PN0_/RESET_B"])
    assert flow.parse_slacks(text) == (0.8125, 0.2648)


@pytest.mark.parametrize("order", [(1.25, -0.375), (-0.375, 1.25)])
def test_worst_slack_in_either_order(order):
    lines = [f"slack max {value} end{index}" for index, value in enumerate(order)]
    lines += [f"slack min {value + 2.0} hold{index}" for index, value in enumerate(order)]
    setup, hold = flow.parse_slacks(timer_output(lines))
    assert setup == -0.375
    assert hold == 1.625


def test_setup_and_hold_kept_apart():
    text = timer_output(["slack max 3.0 a", "slack min -0.5 b"])
    assert flow.parse_slacks(text) == (3.0, -0.5)


def test_missing_hold_fails():
    with pytest.raises(flow.FlowError, match="hold"):
        flow.parse_slacks(timer_output(["slack max 1.0 a"]))


def test_unfinished_timer_fails():
    with pytest.raises(flow.FlowError, match="stopped"):
        flow.parse_slacks(timer_output(["slack max 1.0 a", "slack min 1.0 b"], complete=False))


@pytest.mark.parametrize("line", ["slack max INF a", "slack max 1.0", "slack late 1.0 a", "slack max 1,5 a"])
def test_garbled_slack_fails(line):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(timer_output([line, "slack min 1.0 b"]))


VIOLATION = """violation type: Metal Spacing
	srcs: net:_0761_
	bbox = (41.3300, 121.0950) - (41.3350, 121.3250) on Layer met1
"""


def test_route_violations_known_answer():
    assert flow.count_route_violations(VIOLATION * 3) == 3


def test_clean_route_report_counts_zero():
    assert flow.count_route_violations("") == 0


def test_cut_route_report_fails():
    with pytest.raises(flow.FlowError, match="inside"):
        flow.count_route_violations(VIOLATION + "violation type: Short\n")


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.count_route_violations("[ERROR DRT-0001] something else\n")


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "WORK", str(tmp_path))
    assert flow.main() == 1


def test_failed_flow_fails(tmp_path, monkeypatch):
    (tmp_path / "run_time.txt").write_text("cpu_s = 10\nwall_s = 5\nstatus = 2\n")
    monkeypatch.setattr(flow, "WORK", str(tmp_path))
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.flow_run_time()


def test_missing_route_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "REPORTS", str(tmp_path))
    monkeypatch.setattr(flow, "LOGS", str(tmp_path))
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.route_violations()


def test_route_report_against_metrics(tmp_path, monkeypatch):
    (tmp_path / "5_route_drc.rpt").write_text(VIOLATION)
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    monkeypatch.setattr(flow, "REPORTS", str(tmp_path))
    monkeypatch.setattr(flow, "LOGS", str(tmp_path))
    with pytest.raises(flow.FlowError, match="metrics"):
        flow.route_violations()


CHECKS = """count slew 0
count capacitance 2
count fanout 1
Found 3 unannotated drivers.
 a/X
 b/Y
 tie/LO
Found 1 partially unannotated drivers.
 c/X
floating tie/LO
setup check begin
Warning: There are 13 unclocked register/latch pins.
  counter.cycles[1]$_DFF_NN0_/CLK_N
Warning: There is 1 unconstrained endpoint.
  done
setup check end
"""


def test_checks_known_answer():
    assert flow.parse_checks(CHECKS) == {"slew": 0, "capacitance": 2, "fanout": 1, "unannotated": 3,
                                         "unconstrained": 14}


def test_open_output_is_not_unannotated():
    assert flow.parse_checks(CHECKS.replace("floating tie/LO", "floating other/LO"))["unannotated"] == 4


def test_short_driver_list_fails():
    with pytest.raises(flow.FlowError, match="lists"):
        flow.parse_checks(CHECKS.replace(" b/Y\n", ""))


def test_clean_checks_count_zero():
    text = "count slew 0\ncount capacitance 0\ncount fanout 0\nFound 0 unannotated drivers.\n" \
           "Found 0 partially unannotated drivers.\nsetup check begin\nsetup check end\n"
    assert set(flow.parse_checks(text).values()) == {0}


@pytest.mark.parametrize("cut", ["count slew 0\n", "Found 1 partially unannotated drivers.\n c/X\n", "setup check end\n"])
def test_missing_check_fails(cut):
    with pytest.raises(flow.FlowError):
        flow.parse_checks(CHECKS.replace(cut, ""))


@pytest.mark.parametrize("old, new", [("count capacitance 2", "count capacitance two"),
                                      ("There are 13 unclocked", "There are many unclocked")])
def test_garbled_check_fails(old, new):
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.parse_checks(CHECKS.replace(old, new))


def corner(setup, hold, slew=0, unannotated=0):
    return (setup, hold), {"slew": slew, "capacitance": 0, "fanout": 0, "unannotated": unannotated,
                           "unconstrained": 0}


@pytest.mark.parametrize("hot, cold", [(0.30, 0.12), (0.12, 0.30)])
def test_fast_hold_is_the_worse_view(hot, cold):
    figures = flow.figures_of({"slow": corner(0.5, 0.2), "fast": corner(0.7, hot), "fast_cold": corner(0.9, cold)})
    assert figures["hold_slack_fast_ns"] == 0.12
    assert figures["setup_slack_fast_ns"] == 0.7
    assert figures["setup_slack_slow_ns"] == 0.5 and figures["hold_slack_slow_ns"] == 0.2


def test_violations_add_over_corners():
    figures = flow.figures_of({"slow": corner(0.5, 0.2, slew=2), "fast": corner(0.7, 0.1, unannotated=1),
                               "fast_cold": corner(0.9, 0.1, slew=1)})
    assert figures["slew_violations"] == 3
    assert figures["unannotated_violations"] == 1
