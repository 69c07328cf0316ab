import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import conv_measure as measure  # noqa: E402

VDD = 1.8
STEP = 0.05e-9
STAGE = 0.5e-9
SEQUENCE = ["101", "001", "011", "010", "110", "100"]
IDLE_CURRENT = 1e-6
RING_CURRENT = 100e-6


def synthetic(gates, done, counts, ramp_run=(1.0e-6, 3.2e-6), cmp_rise=3.1e-6, test_gate=None):
    """A ring that steps one node every STAGE while en is high, with 0.1 ns edges."""
    time = np.arange(0.0, done + 20e-9, STEP)
    en = np.zeros_like(time)
    for start, stop in gates:
        en[(time >= start) & (time < stop)] = VDD
    nodes = np.zeros((3, len(time)))
    phase, progress, transitions = 0, 0.0, 0
    for index, when in enumerate(time):
        if en[index] > 0:
            progress += STEP
            if progress >= STAGE - 1e-15:
                progress = 0.0
                phase = (phase + 1) % 6
                transitions += 1
        nodes[:, index] = [VDD * int(bit) for bit in SEQUENCE[phase]]
    table = {"time": time, "v(vdd)": np.full_like(time, VDD), measure.ENABLE: en}
    for name, row in zip(measure.RING_NODES, nodes):
        table[name] = np.convolve(row, np.ones(3) / 3, mode="same")
    table[measure.RAMP_RUN] = np.where((time >= ramp_run[0]) & (time < ramp_run[1]), VDD, 0.0)
    table[measure.COMPARATOR] = np.where((time >= cmp_rise) & (time < ramp_run[1]), VDD, 0.0)
    table[measure.DONE] = np.where((time >= done) & (time < done + 10e-9), VDD, 0.0)
    table[measure.TEST_GATE] = np.zeros_like(time)
    if test_gate:
        table[measure.TEST_GATE][(time >= test_gate[0]) & (time < test_gate[1])] = VDD
    table["count_sense"] = np.where(time >= done, counts[0], 0.0)
    table["count_window"] = np.where(time >= done, counts[1], 0.0)
    table[measure.SUPPLY] = -(IDLE_CURRENT + RING_CURRENT * (en > 0))
    return table


def with_idle(table, until, step=10e-9):
    """The same run continued with the ring frozen and the idle current alone."""
    extra = np.arange(table["time"][-1] + step, until, step)
    longer = {name: np.concatenate((values, np.full(len(extra), values[-1]))) for name, values in table.items()}
    longer["time"][-len(extra):] = extra
    longer[measure.ENABLE][-len(extra):] = 0.0
    longer[measure.DONE][-len(extra):] = 0.0
    longer[measure.SUPPLY][-len(extra):] = -IDLE_CURRENT
    return longer


# prime 10 ns, sense 1.0 us to 3.1 us, window 3.3 us to 7.3 us: 20, 4200 and 8000 stage steps
GATES = [(0.2e-6, 0.21e-6), (1.0e-6, 3.1e-6), (3.3e-6, 7.3e-6)]
DONE_AT = 7.5e-6


def test_conversion_known_answer():
    figures = measure.measure_conversion(synthetic(GATES, DONE_AT, (4200, 8000)))
    assert figures["ring_sense"] == 4200
    assert figures["ring_window"] == 8000
    assert figures["count_error"] == 0
    assert figures["ratio"] == pytest.approx(0.525)
    assert figures["pulse_us"] == pytest.approx(2.1, abs=0.001)


def test_period_and_escape():
    figures = measure.measure_conversion(synthetic(GATES, DONE_AT, (4200, 8000)))
    assert figures["period_ns"] == pytest.approx(6 * STAGE * 1e9, rel=1e-3)
    assert 0.1 < figures["escape_periods"] < 0.3


def test_late_escape_is_seen():
    table = synthetic(GATES, DONE_AT, (4200, 8000))
    time = table["time"]
    first_move = np.nonzero(time >= GATES[1][0])[0][0]
    for name in measure.RING_NODES:
        table[name][:first_move] = table[name][first_move]
    figures = measure.measure_conversion(table)
    assert figures["escape_periods"] > 200


def test_rising_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert list(measure.rising_crossings(time, signal, 0.25, 0.0, 5.0)) == pytest.approx([0.25, 2.5])
    assert list(measure.rising_crossings(time, signal, 0.25, 1.0, 5.0)) == pytest.approx([2.5])


def test_power_known_answer():
    table = with_idle(synthetic(GATES, DONE_AT, (4200, 8000)), DONE_AT + 12e-6)
    figures = measure.measure_power(table)
    ring_time = sum(stop - start for start, stop in GATES)
    assert figures["ring_running_us"] == pytest.approx(ring_time * 1e6, rel=1e-3)
    assert figures["idle_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["iavg_analog_ua"] == pytest.approx(1.0 + 100.0 * ring_time / 1e-3, rel=1e-3)
    assert "iavg_ua" not in figures


def logic(current=1.25, count_window=8000, ports=0.5):
    return {"iavg_logic_ua": current, "iavg_logic_port_nets_ua": ports, "logic_ring_running_us": 6.39,
            "logic_count_window": count_window}


def test_logic_is_added():
    table = with_idle(synthetic(GATES, DONE_AT, (4200, 8000)), DONE_AT + 12e-6)
    analog = measure.measure_power(table)
    figures = measure.add_logic(analog, logic())
    assert figures["iavg_ua"] == pytest.approx(analog["iavg_analog_ua"] + 1.25, rel=1e-9)
    assert figures["iavg_logic_ua"] == 1.25
    assert figures["iavg_logic_port_nets_ua"] == 0.5
    assert figures["iavg_analog_ua"] == analog["iavg_analog_ua"]


@pytest.mark.parametrize("ports", [0.0, 2.0])
def test_logic_without_its_port_nets_fails(ports):
    analog = {"iavg_analog_ua": 3.5, "count_window": 8000}
    with pytest.raises(measure.MeasureError, match="ports"):
        measure.add_logic(analog, logic(ports=ports))


@pytest.mark.parametrize("current", [0.0, -1.0])
def test_missing_logic_current_fails(current):
    analog = {"iavg_analog_ua": 3.5, "count_window": 8000}
    with pytest.raises(measure.MeasureError):
        measure.add_logic(analog, logic(current))


@pytest.mark.parametrize("count_window", [7000, 9000])
def test_logic_run_of_another_ring_fails(count_window):
    analog = {"iavg_analog_ua": 3.5, "count_window": 8000}
    with pytest.raises(measure.MeasureError, match="gate-level"):
        measure.add_logic(analog, logic(count_window=count_window))


def test_power_supply_sign_fails():
    table = with_idle(synthetic(GATES, DONE_AT, (4200, 8000)), DONE_AT + 12e-6)
    table[measure.SUPPLY] = -table[measure.SUPPLY]
    with pytest.raises(measure.MeasureError):
        measure.measure_power(table)


def test_power_short_idle_fails():
    with pytest.raises(measure.MeasureError):
        measure.measure_power(with_idle(synthetic(GATES, DONE_AT, (4200, 8000)), DONE_AT + 6e-6))


def test_power_without_conversion_fails():
    table = with_idle(synthetic(GATES, DONE_AT, (4200, 8000)), DONE_AT + 12e-6)
    table[measure.DONE][:] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.measure_power(table)


@pytest.mark.parametrize("counts", [(4202, 8000), (4200, 7998), (4198, 8000), (4200, 8002)])
def test_count_error_either_gate(counts):
    figures = measure.measure_conversion(synthetic(GATES, DONE_AT, counts))
    assert figures["count_error"] == 2


def test_halved_window_is_seen():
    figures = measure.measure_conversion(synthetic(GATES, DONE_AT, (4200, 4000)))
    assert figures["count_error"] == 4000
    assert figures["ratio"] == pytest.approx(1.05)


def test_comparator_before_ramp_run_fails():
    table = synthetic(GATES, DONE_AT, (4200, 8000), ramp_run=(1.0e-6, 3.2e-6), cmp_rise=0.5e-6)
    table[measure.COMPARATOR] = np.where(table["time"] < 0.9e-6, VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.measure_conversion(table)


def test_missing_gate_fails():
    with pytest.raises(measure.MeasureError):
        measure.measure_conversion(synthetic(GATES[1:], DONE_AT, (4200, 8000)))


def test_no_done_fails():
    table = synthetic(GATES, DONE_AT, (4200, 8000))
    table[measure.DONE][:] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.measure_conversion(table)


def test_test_window_known_answer():
    gate = (1.0e-6, 3.0e-6)
    table = synthetic([gate], 3.1e-6, (4000, 0), test_gate=gate)
    figures = measure.measure_test_window(table)
    assert figures["ring_count"] == 4000
    assert figures["count"] == 4000
    assert figures["count_error"] == 0


def test_frozen_tester_window_fails():
    gate = (1.0e-6, 3.0e-6)
    table = synthetic([], 3.1e-6, (0, 0), test_gate=gate)
    with pytest.raises(measure.MeasureError):
        measure.measure_test_window(table)


def test_crossing_direction():
    time = np.linspace(0, 1, 11)
    falling = np.linspace(1, 0, 11)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, falling, 0.5, 0.0)
    assert measure.crossing(time, 1 - falling, 0.55, 0.0) == pytest.approx(0.55)


def test_edges_need_both_thresholds():
    time = np.arange(8.0)
    signal = np.array([0, 1, 0.5, 1, 0, 0.6, 0.2, 1.0])
    assert measure.edges(time, signal, 0.3, 0.7) == [(1.0, 1), (4.0, -1), (7.0, 1)]


def write(tmp_path, text):
    path = tmp_path / "whole.dat"
    path.write_text(text)
    return path


def test_read_garbled_number_fails(tmp_path):
    path = write(tmp_path, "time v(vdd)\n0 1.8\n1e-9 1.8x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_read_short_row_fails(tmp_path):
    path = write(tmp_path, "time v(vdd)\n0 1.8\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "whole.dat")


def test_missing_column_fails():
    table = synthetic(GATES, DONE_AT, (4200, 8000))
    del table["count_window"]
    with pytest.raises(measure.MeasureError):
        measure.measure_conversion(table)


def test_command_fails_without_data(tmp_path):
    script = Path(measure.__file__)
    result = subprocess.run([sys.executable, str(script), "conv"], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_prints_proven_figures_only(tmp_path):
    table = synthetic(GATES, DONE_AT, (4200, 8000))
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(tmp_path / "whole.dat", rows, header=" ".join(names), comments="")
    script = Path(measure.__file__)
    result = subprocess.run([sys.executable, str(script), "conv"], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["ratio"]) == pytest.approx(0.525)
    assert "count_sense" not in printed
    assert "count_sense: 4200" in result.stderr


def test_power_without_routed_logic_fails(tmp_path, monkeypatch):
    table = with_idle(synthetic(GATES, DONE_AT, (4200, 8000)), DONE_AT + 12e-6)
    monkeypatch.setattr(measure.logic_power, "RESULTS", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="logic power"):
        measure.measure_supply(table)
