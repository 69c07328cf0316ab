import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))
from model import therm_model as tm  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def round_point(temp=27.0, vdd=1.8, q_trip=1e-12, i_ramp=0.5e-6, t_cmp=0.0):
    return tm.BlockPoint(temp, vdd, i_ramp, q_trip, 0.3, t_cmp)


# pulse and counts

def test_pulse_known_answer():
    assert tm.t_pulse(round_point()) == pytest.approx(2e-6, rel=1e-12)
    assert tm.t_pulse(round_point(t_cmp=30e-9)) == pytest.approx(2.03e-6, rel=1e-12)


def test_effective_capacitance():
    assert tm.c_ramp(round_point()) == pytest.approx(1e-12 / 0.3, rel=1e-12)


def test_counts_known_answer():
    # 2 us and 4 us over 0.5 ns stages, the prime of 250 ns leaves the phase at a whole stage
    assert tm.counts(2e-6, 0.5e-9) == (4000, 8000)
    assert tm.ratio(2e-6, 0.5e-9) == pytest.approx(0.5, abs=1e-12)


def test_counts_carry_the_phase():
    # 0.3 of a stage left by the sense gate and 0.75 from the prime make one more count
    assert tm.counts(2.00015e-6, 0.5e-9, 0.1) == (4000, 8000)
    assert tm.counts(2.00015e-6, 0.5e-9, 0.75) == (4001, 8000)


def test_window_is_128_clock_cycles():
    sense, window = tm.counts(1e-6, 1e-9)
    assert window == 4000
    assert window != 2 * 4000 and window != 4000 // 2


def test_counts_reject_bad_stage_delay():
    with pytest.raises(tm.ModelError):
        tm.counts(2e-6, 0.0)
    with pytest.raises(tm.ModelError):
        tm.counts(-1e-6, 0.5e-9)


def test_block_point_rejects_garbage():
    with pytest.raises(tm.ModelError):
        tm.t_pulse(round_point(i_ramp=0.0))
    with pytest.raises(tm.ModelError):
        tm.t_pulse(round_point(q_trip=float("nan")))
    with pytest.raises(tm.ModelError):
        tm.t_pulse(round_point(t_cmp=-2e-6))


# trim and correction

def test_trim_known_answer():
    assert tm.linear_temperature(0.5, 0.6, 0.4) == pytest.approx(35.0)
    assert tm.linear_temperature(0.6, 0.6, 0.4) == pytest.approx(0.0)
    assert tm.linear_temperature(0.4, 0.6, 0.4) == pytest.approx(70.0)


def test_trim_catches_swapped_points():
    assert tm.linear_temperature(0.45, 0.4, 0.6) != pytest.approx(tm.linear_temperature(0.45, 0.6, 0.4))
    assert tm.linear_temperature(0.45, 0.6, 0.4) == pytest.approx(52.5)


def test_trim_rejects_equal_points():
    with pytest.raises(tm.ModelError):
        tm.linear_temperature(0.5, 0.5, 0.5)


def test_correction_leaves_trim_points():
    for temp in (0.0, 70.0):
        assert tm.corrected_temperature(temp, 1e-3) == pytest.approx(temp)
    assert tm.corrected_temperature(35.0, 1e-3) == pytest.approx(35.0 - 1e-3 * 35 * 35)


def test_fit_k2_recovers_curvature():
    temps = np.array([-20.0, 0.0, 20.0, 45.0, 70.0, 85.0])
    k2 = 2e-3
    # invert T = L + k2 L (L - 70) for the linear reading L
    b = 1 - 70 * k2
    linear = (-b + np.sqrt(b * b + 4 * k2 * temps)) / (2 * k2)
    assert tm.fit_k2(temps, linear) == pytest.approx(k2, rel=1e-6)


def test_worst_abs_both_orders():
    assert tm.worst_abs([0.2, -0.7, 0.5]) == -0.7
    assert tm.worst_abs([-0.7, 0.2, 0.5]) == -0.7
    assert tm.worst_abs([0.9, -0.3]) == 0.9
    assert tm.worst_abs([-0.3, 0.9]) == 0.9


def test_worst_abs_rejects_empty_and_nan():
    with pytest.raises(tm.ModelError):
        tm.worst_abs([])
    with pytest.raises(tm.ModelError):
        tm.worst_abs([0.1, float("nan")])


# sensitivity, resolution and supply

def test_sensitivity_known_answer():
    temps = [-20.0, 0.0, 20.0, 45.0, 70.0, 85.0]
    pulses = [2e-6 * math.exp(-0.008 * temp) for temp in temps]
    assert tm.sensitivity(temps, pulses, -20.0) == pytest.approx(0.008, rel=1e-6)
    assert tm.sensitivity(temps, pulses, 85.0) == pytest.approx(0.008, rel=1e-6)


def test_resolution_known_answer():
    assert tm.resolution(0.8e-9, 1e-6, 0.008) == pytest.approx(0.1)
    assert tm.resolution(0.4e-9, 1e-6, 0.008) == pytest.approx(0.05)


def test_supply_change_known_answer():
    assert tm.supply_change([1.999e-6, 2e-6, 2.001e-6], 2e-6) == pytest.approx(0.1)
    assert tm.supply_change([2.001e-6, 2e-6, 1.999e-6], 2e-6) == pytest.approx(0.1)


def test_supply_change_sees_a_dip_in_the_middle():
    assert tm.supply_change([2.0e-6, 1.99e-6, 2.0e-6], 1.99e-6) == pytest.approx(100 * 0.01 / 1.99)
    assert tm.supply_change([1.99e-6, 2.0e-6, 1.99e-6], 2.0e-6) == pytest.approx(0.5)


def test_supply_change_rejects_one_pulse():
    with pytest.raises(tm.ModelError):
        tm.supply_change([2e-6], 2e-6)


# noise

def test_charge_jitter_white_noise():
    # white current noise integrates to a charge variance of S * t / 2
    frequency = np.logspace(1, 10, 20001)
    density = np.full_like(frequency, 1e-12)
    jitter = tm.charge_jitter(frequency, density, 2e-6, 0.5e-6)
    assert jitter == pytest.approx(math.sqrt(1e-24 * 2e-6 / 2) / 0.5e-6, rel=0.02)


def test_charge_jitter_rejects_garbled_spectrum():
    with pytest.raises(tm.ModelError):
        tm.charge_jitter([1e3, 1e2], [1e-12, 1e-12], 2e-6, 0.5e-6)


# bench parsing

def test_read_lines_known_answer():
    log = (CASES / "blocks_good.log").read_text()
    operating = bench.read_lines(log, "op")
    assert operating[(-20.0, 1.8)] == pytest.approx([4.39371e-07, 0.389463])
    pulses = bench.read_lines(log, "pulse")
    assert set(pulses) == {(-20.0, 1.8), (85.0, 1.8)}


def test_read_lines_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.read_lines((CASES / "blocks_garbled.log").read_text(), "pulse")


def test_missing_pulse_fails():
    log = (CASES / "blocks_good.log").read_text()
    operating = bench.read_lines(log, "op")
    pulses = bench.read_lines(log, "pulse")
    del pulses[(85.0, 1.8)]
    with pytest.raises(bench.BenchError):
        bench.block_points(operating, pulses, [(-20.0, 1.8), (85.0, 1.8)])


def test_missing_operating_point_fails():
    log = (CASES / "blocks_good.log").read_text()
    with pytest.raises(bench.BenchError):
        bench.block_points({}, bench.read_lines(log, "pulse"), [(-20.0, 1.8)])


def test_crossing_known_answer():
    # ramp at 0.1 V/us: 0.3 V is crossed 20 ns before the output edge
    t_out = 3e-6
    v_near = 0.3 + 0.1e6 * 17e-9
    v_far = 0.3 - 0.1e6 * 33e-9
    q_near, q_far = 1.0e-12, 0.95e-12
    t_run, t_cross, _, q_trip = bench.crossing(0.3, 20e-9, t_out, v_near, v_far, q_near, q_far)
    assert t_cross == pytest.approx(t_out - 20e-9, abs=1e-15)
    assert q_trip == pytest.approx(0.95e-12 + 0.05e-12 * 33 / 50, rel=1e-9)


def test_crossing_rejects_falling_ramp():
    with pytest.raises(bench.BenchError):
        bench.crossing(0.3, 20e-9, 3e-6, 0.29, 0.31, 1e-12, 0.9e-12)


def test_stage_delays_plane():
    rings = {(-20.0, 1.7): [3.6e-9], (85.0, 1.7): [3.6e-9], (85.0, 1.9): [3.0e-9]}
    delays = bench.stage_delays(rings, [(27.0, 1.7), (27.0, 1.9), (27.0, 1.8)])
    assert delays[(27.0, 1.7)] == pytest.approx(0.6e-9)
    assert delays[(27.0, 1.9)] == pytest.approx(0.5e-9)
    assert 0.5e-9 < delays[(27.0, 1.8)] < 0.6e-9


def test_stage_delays_missing_point_fails():
    with pytest.raises(bench.BenchError):
        bench.stage_delays({(-20.0, 1.7): [3.6e-9]}, [(27.0, 1.8)])


def test_curves_header(tmp_path):
    path = tmp_path / "model_curves.csv"
    bench.write_curves(path, "tt", "0", [(-20.0, 1.8, 3e-6, 0.75, 0.1)])
    lines = path.read_text().splitlines()
    assert lines[0] == "corner,sample,temp_c,vdd,t_pulse_us,ratio,error_c"
    assert lines[1] == "tt,0,-20,1.8,3.000000,0.750000,0.1000"


# agree bench

_agree_spec = importlib.util.spec_from_file_location("agree_bench", ROOT / "benches" / "agree.py")
agree = importlib.util.module_from_spec(_agree_spec)
_agree_spec.loader.exec_module(agree)


def test_ratio_error_known_answer():
    assert agree.ratio_error(0.5345, 0.5) == pytest.approx(6.9)
    assert agree.ratio_error(0.5, 0.5345) == pytest.approx(100 * 0.0345 / 0.5345)


def test_ratio_error_rejects_zero():
    with pytest.raises(agree.AgreeError):
        agree.ratio_error(0.5, 0.0)


def test_conversion_deck_takes_signoff_netlist():
    deck = agree.conversion_deck("HEADER.spice", "CELLS.spice")
    assert ".include HEADER.spice\n.include CELLS.spice" in deck
    assert ".include cells/therm.spice" not in deck
    assert ".subckt therm " in deck and "ptat_ref.spice" not in deck
    assert "$ROOT" not in deck
    assert "set xtrtol=7" in deck


def test_conversion_deck_without_include_fails():
    deck = (ROOT / "benches" / "conv.sp").read_text().replace(".include benches/logic_cosim.spice\n", "")
    with pytest.raises(agree.AgreeError):
        agree.conversion_deck("HEADER.spice", "CELLS.spice", deck)
