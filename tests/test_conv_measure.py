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
    return table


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
