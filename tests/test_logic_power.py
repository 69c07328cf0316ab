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


ANNOTATED = """annotation begin
vcd           3104
unannotated      0
annotation end
"""

UNANNOTATED = """annotation begin
vcd           3000
unannotated    104
Unannotated pins:
 counter.cycles[3]$_DFF_NN0_/CLK_N
 clk
annotation end
"""


def test_annotation_known_answer():
    assert logic_power.parse_annotation(ANNOTATED) == 3104


def test_unannotated_pins_fail():
    with pytest.raises(logic_power.PowerError, match="104 pins have no activity"):
        logic_power.parse_annotation(UNANNOTATED)


def test_trace_under_the_wrong_scope_fails():
    with pytest.raises(logic_power.PowerError, match="no pin"):
        logic_power.parse_annotation("annotation begin\nunannotated   3104\nannotation end\n")


def test_missing_annotation_fails():
    with pytest.raises(logic_power.PowerError, match="no activity annotation"):
        logic_power.parse_annotation(REPORT)


def nets(values):
    return "".join(f"net {name}\nNet {name}\n Pin capacitance: 0.001-0.002\n Total capacitance: {value}\n"
                   for name, value in values.items())


def test_net_capacitance_known_answer():
    values = dict.fromkeys(logic_power.PORTS, "0.001000-0.001200")
    values["clk"] = "0.012500-0.012000"
    found = logic_power.parse_net_capacitance(nets(values))
    assert found["clk"] == pytest.approx(12.5e-15, rel=1e-9)
    assert found["qc"] == pytest.approx(1.2e-15, rel=1e-9)


def test_missing_net_fails():
    values = dict.fromkeys(logic_power.PORTS[1:], "0.001")
    with pytest.raises(logic_power.PowerError, match="clk"):
        logic_power.parse_net_capacitance(nets(values))


def test_garbled_capacitance_fails():
    values = dict.fromkeys(logic_power.PORTS, "0.001")
    values["qa"] = "small"
    with pytest.raises(logic_power.PowerError, match="unparsed"):
        logic_power.parse_net_capacitance(nets(values))


TRACE = """$timescale 1ps $end
$scope module power_tb $end
$var reg 1 ! clk $end
$scope module dut $end
$var wire 1 " clk $end
$var wire 1 # qc $end
$var wire 16 $ count_sense [15:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0"
x#
b0 $
$end
#15625
1"
1!
0#
#31250
0"
1#
b1 $
#46875
1"
0#
#1000000000
"""


def test_toggles_known_answer(tmp_path):
    trace = tmp_path / "a.vcd"
    trace.write_text(TRACE)
    toggles, span = logic_power.count_toggles(trace, ["power_tb", "dut"], ("clk", "qc"))
    assert toggles == {"clk": 3, "qc": 2}
    assert span == pytest.approx(1e-3, rel=1e-12)


def test_toggles_of_a_missing_signal_fail(tmp_path):
    trace = tmp_path / "a.vcd"
    trace.write_text(TRACE)
    with pytest.raises(logic_power.PowerError, match="start"):
        logic_power.count_toggles(trace, ["power_tb", "dut"], ("clk", "start"))


def test_free_clock_power_known_answer():
    capacitance = dict.fromkeys(logic_power.PORTS, 0.0)
    capacitance["clk"] = 10e-15
    toggles = dict.fromkeys(logic_power.PORTS, 0)
    toggles["clk"] = 64000
    power = logic_power.port_net_power(capacitance, toggles, 1e-3)
    assert power == pytest.approx(10e-15 * 1.8 ** 2 * 32e6, rel=1e-9)
