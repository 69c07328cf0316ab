import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import logic_power  # noqa: E402

REPORT = """Annotated 7237 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           8.288360e-06 6.121659e-08 1.617798e-09 8.351194e-06   7.1%
Combinational        8.524238e-05 2.462770e-05 7.202402e-09 1.098773e-04  92.9%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                9.353072e-05 2.468891e-05 8.820196e-09 1.182284e-04 100.0%
                            79.1%        20.9%         0.0%
"""


def test_total_power_known_answer():
    text = REPORT + logic_power.END_MARK + "\n"
    assert logic_power.parse_total_power(text) == pytest.approx(1.182284e-04, rel=1e-9)


def test_unfinished_report_fails():
    with pytest.raises(logic_power.PowerError, match="stopped"):
        logic_power.parse_total_power(REPORT)


def test_missing_total_fails():
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total"))
    with pytest.raises(logic_power.PowerError, match="Total rows"):
        logic_power.parse_total_power(text + "\n" + logic_power.END_MARK + "\n")


def test_parts_that_do_not_add_up_fail():
    text = REPORT.replace("1.182284e-04 100.0%", "2.364568e-04 100.0%") + logic_power.END_MARK + "\n"
    with pytest.raises(logic_power.PowerError, match="add up"):
        logic_power.parse_total_power(text)


def test_garbled_total_fails():
    text = REPORT.replace("9.353072e-05", "nine") + logic_power.END_MARK + "\n"
    with pytest.raises(logic_power.PowerError, match="unparsed"):
        logic_power.parse_total_power(text)


def test_short_total_row_fails():
    text = REPORT.replace(" 8.820196e-09 1.182284e-04 100.0%", "") + logic_power.END_MARK + "\n"
    with pytest.raises(logic_power.PowerError, match="unparsed"):
        logic_power.parse_total_power(text)


def test_figures_of_the_gate_level_run():
    figures = logic_power.parse_figures("VCD info: dumpfile\ncount_window = 7118\ntrace_us = 1000.0000\n")
    assert figures == {"count_window": 7118.0, "trace_us": 1000.0}


def test_garbled_figure_fails():
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_figures("failures = many\n")


def test_trace_counts_from_its_first_stamp(tmp_path):
    source = tmp_path / "a.vcd"
    source.write_text("$timescale 1ps $end\n#65000000\nb0 !\n#65015625\n1\"\n#1065000000\n")
    logic_power.shift_trace(source, tmp_path / "b.vcd")
    stamps = [line for line in (tmp_path / "b.vcd").read_text().splitlines() if line.startswith("#")]
    assert stamps == ["#0", "#15625", "#1000000000"]


def test_trace_without_stamps_fails(tmp_path):
    source = tmp_path / "a.vcd"
    source.write_text("$timescale 1ps $end\n")
    with pytest.raises(logic_power.PowerError):
        logic_power.shift_trace(source, tmp_path / "b.vcd")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_power, "RESULTS", str(tmp_path))
    with pytest.raises(logic_power.PowerError, match="missing"):
        logic_power.logic_current(str(tmp_path / "run"))


def test_current_at_the_typical_supply():
    assert logic_power.supply_current_ua(3.6e-6) == pytest.approx(2.0, rel=1e-9)
