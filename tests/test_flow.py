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
