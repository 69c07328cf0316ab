import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))
from model import reading  # noqa: E402
from model import therm_model as tm  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

TEMPS = (-20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0, 80.0, 85.0)
SUPPLIES = (1.7, 1.8, 1.9)


def round_point(temp=27.0, vdd=1.8, c_ramp=1e-12 / 0.3, i_ramp=0.5e-6, t_cmp=0.0, v_threshold=0.3):
    return tm.BlockPoint(temp, vdd, i_ramp, v_threshold, c_ramp, t_cmp)


def exact_pulse(temp, ratio_cold=0.65, ratio_hot=0.38, k2=tm.K2):
    """Pulse whose trimmed and corrected reading is exactly temp."""
    b = 1 - tm.TRIM_HOT * k2
    linear = (-b + math.sqrt(b * b + 4 * k2 * temp)) / (2 * k2)
    reading = ratio_cold + (ratio_hot - ratio_cold) * linear / tm.TRIM_HOT
    return reading * tm.WINDOW


def exact_points(supply_shift=0.0, t_cmp=0.0):
    """Points whose pulse reads exactly right at 1.8 V; supply_shift moves the pulse by that share a volt."""
    points = {}
    for temp in TEMPS:
        for vdd in SUPPLIES:
            pulse = exact_pulse(temp) * (1 + supply_shift * (vdd - 1.8)) - t_cmp
            points[(temp, vdd)] = tm.BlockPoint(temp, vdd, 0.5e-6, 0.3, pulse * 0.5e-6 / 0.3, t_cmp)
    return points


# pulse and counts

def test_pulse_known_answer():
    assert tm.t_pulse(round_point()) == pytest.approx(2e-6, rel=1e-12)
    assert tm.t_pulse(round_point(t_cmp=30e-9)) == pytest.approx(2.03e-6, rel=1e-12)
    assert tm.t_pulse(round_point(i_ramp=1e-6)) == pytest.approx(1e-6, rel=1e-12)


def test_charge_at_trip():
    assert tm.q_trip(round_point()) == pytest.approx(1e-12, rel=1e-12)


def test_counts_known_answer():
    # 2 us and 4 us over 0.5 ns stages, the prime of 250 ns leaves the phase at a whole stage
    assert tm.counts(2e-6, 0.5e-9) == (4000, 8000)
    assert tm.ratio(2e-6, 0.5e-9) == pytest.approx(0.5, abs=1e-12)
    assert tm.ideal_ratio(2e-6) == pytest.approx(0.5)


def test_counts_carry_the_phase():
    # 0.3 of a stage left by the sense gate and 0.75 from the prime make one more count
    assert tm.counts(2.00015e-6, 0.5e-9, 0.1) == (4000, 8000)
    assert tm.counts(2.00015e-6, 0.5e-9, 0.75) == (4001, 8000)


def test_window_is_128_clock_cycles():
    sense, window = tm.counts(1e-6, 1e-9)
    assert window == 4000


def test_counts_reject_bad_stage_delay():
    with pytest.raises(tm.ModelError):
        tm.counts(2e-6, 0.0)
    with pytest.raises(tm.ModelError):
        tm.counts(-1e-6, 0.5e-9)


def test_block_point_rejects_garbage():
    with pytest.raises(tm.ModelError):
        tm.t_pulse(round_point(i_ramp=0.0))
    with pytest.raises(tm.ModelError):
        tm.t_pulse(round_point(c_ramp=float("nan")))
    with pytest.raises(tm.ModelError):
        tm.t_pulse(round_point(t_cmp=-2e-6))


# grid

def ramp_set():
    ramps = {}
    for temp in (-20.0, 0.0, 20.0, 50.0, 70.0, 85.0):
        ramps[(temp, 1.8)] = tm.BlockPoint(temp, 1.8, 0.5e-6 * 0.999, 0.3, 3.4e-12 + 1e-15 * temp, 20e-9 + 0.1e-9 * temp)
    for temp in (-20.0, 85.0):
        for vdd, shift in ((1.7, -1e-9), (1.9, 1e-9)):
            ramps[(temp, vdd)] = tm.BlockPoint(temp, vdd, 0.5e-6 * 0.999, 0.3, 3.4e-12 + 1e-15 * temp,
                                               20e-9 + 0.1e-9 * temp + shift * (2 if temp > 0 else 1))
    return ramps


def test_grid_points_interpolate_between_ramps():
    operating = {(temp, vdd): (0.5e-6, 0.3) for temp in TEMPS for vdd in SUPPLIES}
    points = tm.grid_points(operating, ramp_set(), TEMPS, SUPPLIES)
    point = points[(30.0, 1.8)]
    assert point.c_ramp == pytest.approx(3.43e-12)
    assert point.t_cmp == pytest.approx(23e-9)
    assert point.i_ramp == pytest.approx(0.5e-6 * 0.999)
    # the supply shift of t_cmp goes from 1 ns cold to 2 ns hot
    assert points[(30.0, 1.9)].t_cmp - point.t_cmp == pytest.approx(1e-9 * (1 + 50 / 105))
    assert points[(30.0, 1.7)].t_cmp - point.t_cmp == pytest.approx(-1e-9 * (1 + 50 / 105))
    assert points[(0.0, 1.8)] == ramp_set()[(0.0, 1.8)]


def test_grid_points_take_the_held_current():
    operating = {(temp, vdd): (0.5e-6, 0.3) for temp in TEMPS for vdd in SUPPLIES}
    operating[(30.0, 1.8)] = (0.6e-6, 0.28)
    point = tm.grid_points(operating, ramp_set(), TEMPS, SUPPLIES)[(30.0, 1.8)]
    assert point.i_ramp == pytest.approx(0.6e-6 * 0.999)
    assert point.v_threshold == 0.28


def test_grid_points_need_trim_ramps():
    operating = {(temp, vdd): (0.5e-6, 0.3) for temp in TEMPS for vdd in SUPPLIES}
    ramps = ramp_set()
    del ramps[(70.0, 1.8)]
    with pytest.raises(tm.ModelError):
        tm.grid_points(operating, ramps, TEMPS, SUPPLIES)
    del operating[(10.0, 1.7)]
    with pytest.raises(tm.ModelError):
        tm.grid_points(operating, ramp_set(), TEMPS, SUPPLIES)


# trim and correction

def test_trim_known_answer():
    assert tm.linear_temperature(0.5, 0.6, 0.4) == pytest.approx(35.0)
    assert tm.linear_temperature(0.6, 0.6, 0.4) == pytest.approx(0.0)
    assert tm.linear_temperature(0.4, 0.6, 0.4) == pytest.approx(70.0)


def test_trim_catches_swapped_points():
    assert tm.linear_temperature(0.45, 0.6, 0.4) == pytest.approx(52.5)
    assert tm.linear_temperature(0.45, 0.4, 0.6) == pytest.approx(17.5)


def test_trim_rejects_equal_points():
    with pytest.raises(tm.ModelError):
        tm.linear_temperature(0.5, 0.5, 0.5)


def test_correction_leaves_trim_points():
    for temp in (0.0, 70.0):
        assert tm.corrected_temperature(temp, 1e-3) == pytest.approx(temp)
    assert tm.corrected_temperature(35.0, 1e-3) == pytest.approx(35.0 - 1e-3 * 35 * 35)


def test_trim_reads_exact_pulses():
    trim = tm.Trim(0.65, 0.38)
    for temp in (-20.0, 27.0, 85.0):
        assert trim.temperature(tm.ideal_ratio(exact_pulse(temp))) == pytest.approx(temp, abs=1e-9)


def test_read_temperature_known_answer():
    assert tm.read_temperature(5000, 10000, 0.6, 0.4, 0.0) == pytest.approx(35.0)
    assert tm.read_temperature(10000, 5000, 2.0, 1.0, 0.0) == pytest.approx(0.0)
    with pytest.raises(tm.ModelError):
        tm.read_temperature(0, 10000, 0.6, 0.4)


def test_fit_k2_recovers_curvature():
    temps = np.array(TEMPS)
    k2 = 2e-3
    b = 1 - 70 * k2
    linear = (-b + np.sqrt(b * b + 4 * k2 * temps)) / (2 * k2)
    assert tm.fit_k2(temps, linear) == pytest.approx(k2, rel=1e-6)


def test_k2_drift_both_ways():
    assert tm.k2_drift(tm.K2 * 1.03) == pytest.approx(3.0)
    assert tm.k2_drift(tm.K2 * 0.97) == pytest.approx(3.0)
    assert tm.k2_drift(2.0e-3, 1.0e-3) == pytest.approx(100.0)
    with pytest.raises(tm.ModelError):
        tm.k2_drift(float("nan"))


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


# error after trim

def delays():
    return {(temp, vdd): 0.5e-9 for temp in TEMPS for vdd in SUPPLIES}


def test_exact_part_has_no_error():
    split, errors = tm.error_split(exact_points(), delays())
    for name in ("error_curvature_c", "error_reference_c", "error_comparator_c", "error_supply_c"):
        assert split[name] == pytest.approx(0.0, abs=1e-9)
    assert split["error_c"] < 0.1


def test_supply_terms_stay_untrimmed():
    # the pulse moves by 0.5 % a volt, so 0.05 % at 1.7 V and 1.9 V, which the trim at 1.8 V leaves in
    errors = tm.ideal_errors({key: tm.t_pulse(point) for key, point in exact_points(0.005).items()})
    trim = tm.Trim(0.65, 0.38)
    for temp in (0.0, 85.0):
        assert errors[(temp, 1.8)] == pytest.approx(0.0, abs=1e-9)
        reading = tm.ideal_ratio(exact_pulse(temp) * 1.0005)
        assert errors[(temp, 1.9)] == pytest.approx(trim.temperature(reading) - temp, rel=1e-6)
        assert errors[(temp, 1.9)] < -0.05
        assert errors[(temp, 1.7)] > 0.05
    split, _ = tm.error_split(exact_points(0.005), delays())
    assert split["error_supply_c"] == pytest.approx(abs(tm.worst_abs(errors.values())), rel=1e-6)


def test_split_by_cause():
    points = exact_points(t_cmp=20e-9)
    nominal = {temp: (points[(temp, 1.8)].i_ramp, 0.3) for temp in TEMPS}
    split, _ = tm.error_split(points, delays(), nominal)
    # without its delay the part reads low by a constant 20 ns, a gain the trim takes out but not all
    assert split["error_curvature_c"] > 0
    assert split["error_reference_c"] == pytest.approx(0.0, abs=1e-9)

    # a reference current 2 % high at 85 C only moves the reference's part
    skewed = {temp: (value[0] * (1 + 0.02 * (temp == 85.0)), value[1]) for temp, value in nominal.items()}
    moved, _ = tm.error_split(points, delays(), skewed)
    assert moved["error_reference_c"] > 1.0
    assert moved["error_comparator_c"] == pytest.approx(split["error_comparator_c"], abs=1e-6)
    with pytest.raises(tm.ModelError):
        tm.error_split(points, delays(), {0.0: (0.5e-6, 0.3)})


def test_evaluate_prints_k2_drift():
    figures, rows = tm.evaluate(exact_points(), delays())
    assert figures["k2_fit"] == pytest.approx(tm.K2, rel=1e-6)
    assert figures["k2_drift_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["ratio_trim_cold"] == pytest.approx(0.65)
    assert figures["ratio_trim_hot"] == pytest.approx(0.38)
    assert len(rows) == len(TEMPS) * len(SUPPLIES)


# one-point trim

def curve_ratio(temp, gain=1.0, slope=tm.ONE_POINT_SLOPE, curvature=tm.ONE_POINT_CURVATURE):
    offset = temp - tm.ONE_POINT_TEMP
    return gain * tm.ONE_POINT_RATIO * math.exp(slope * offset + curvature * offset * offset)


def curve_pulses(**shape):
    return {(temp, vdd): curve_ratio(temp, **shape) * tm.WINDOW for temp in TEMPS for vdd in SUPPLIES}


def fine_delays():
    # 1 ps stages make the quantization of both counts negligible
    return {(temp, vdd): 1e-12 for temp in TEMPS for vdd in SUPPLIES}


def test_one_point_reads_the_fixed_curve_back():
    # a part on the fixed curve with its own offset: the quadratic through 20, 30 and 40 C is exact
    trim = tm.one_point_trim_of(curve_pulses(gain=0.93))
    assert trim.ratio_room == pytest.approx(0.93 * tm.ONE_POINT_RATIO, rel=1e-12)
    for temp in (-20.0, 0.0, 27.0, 33.3, 70.0, 85.0):
        assert trim.temperature(curve_ratio(temp, gain=0.93)) == pytest.approx(temp, abs=1e-6)


def test_one_point_known_answer():
    # ln(0.5 / 0.53) = -0.05827 on a straight slope of -0.7 %/K is 8.32 K above 27 C
    assert tm.OnePointTrim(0.53, -7e-3, 0.0).temperature(0.5) == pytest.approx(27 + math.log(0.5 / 0.53) / -7e-3)
    assert tm.OnePointTrim(0.53, -7e-3, 0.0).temperature(0.5) == pytest.approx(35.324, abs=1e-3)
    assert tm.read_temperature_one_point(5000, 10000, 0.53, -7e-3, 0.0) == pytest.approx(35.324, abs=1e-3)
    # the curvature term moves the reading the way the curve bends
    assert tm.curve_temperature(-7e-3 * 50 - 5e-6 * 2500, -7e-3, -5e-6) == pytest.approx(77.0)
    assert tm.curve_temperature(7e-3 * 40 - 5e-6 * 1600, -7e-3, -5e-6) == pytest.approx(-13.0)


def test_one_point_removes_a_gain_that_the_linear_trim_keeps():
    # a pulse 10 % long (fs in the review's case) is an offset in ln(ratio), but on the ratio
    # itself it scales the slope, which leaves (gain - 1) * (T - 27 C)
    pulses = curve_pulses(gain=1.10)
    ln_errors = tm.one_point_errors(pulses, fine_delays())
    linear_errors = tm.one_point_errors(pulses, fine_delays(), tm.LinearOnePointTrim)
    assert abs(tm.worst_abs(ln_errors.values())) < 1e-3

    # the linear trim reads the temperature whose nominal ratio is 27 C's plus the part's change from 27 C
    for gain, temp, sign in ((1.10, 85.0, 1), (1.10, -20.0, -1), (0.88, 85.0, -1)):
        error = tm.one_point_errors(curve_pulses(gain=gain), fine_delays(), tm.LinearOnePointTrim)[(temp, 1.8)]
        change = gain * (curve_ratio(temp) - tm.ONE_POINT_RATIO)
        assert curve_ratio(temp + error) == pytest.approx(tm.ONE_POINT_RATIO + change, rel=1e-5)
        assert sign * error > abs(gain - 1) * abs(temp - 27) * 0.8
    assert linear_errors[(85.0, 1.8)] > 7.0


def test_log_ratio_takes_the_three_nearest_points():
    # a cubic in ln(ratio): 20, 30 and 40 C give a different value at 27 C than 10, 20 and 30 C
    temps = np.array(TEMPS)
    logs = 1e-6 * (temps - 5.0) ** 3
    through = np.polyval(np.polyfit([20.0, 30.0, 40.0], 1e-6 * (np.array([20.0, 30.0, 40.0]) - 5.0) ** 3, 2), 27.0)
    assert tm.log_ratio_at(temps, np.exp(logs), 27.0) == pytest.approx(through, abs=1e-12)
    assert abs(through - 1e-6 * 22.0 ** 3) > 1e-6
    assert tm.log_ratio_at(list(TEMPS) + [27.0], list(np.exp(logs)) + [0.5], 27.0) == pytest.approx(math.log(0.5))


def test_fit_one_point_recovers_the_curve():
    slope, curvature = -7.2e-3, -6e-6
    ratios = [curve_ratio(temp, 1.2, slope, curvature) for temp in TEMPS]
    assert tm.fit_one_point(TEMPS, ratios) == pytest.approx((slope, curvature), rel=1e-6)


def test_one_point_figures_drift_and_worst():
    figures = tm.one_point_figures(curve_pulses(), fine_delays())
    assert figures["one_point_slope_drift_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["one_point_drift_c"] == pytest.approx(0.0, abs=1e-6)
    assert figures["one_point_error_c"] < 1e-3

    # a slope 2 % steep reads about 2 % of the distance from 27 C beyond, most at 85 C
    steep = tm.one_point_figures(curve_pulses(slope=1.02 * tm.ONE_POINT_SLOPE), fine_delays())
    assert steep["one_point_slope_drift_pct"] == pytest.approx(2.0, rel=1e-4)
    assert steep["one_point_curvature_drift_pct"] == pytest.approx(0.0, abs=1e-4)
    hot = tm.one_point_errors(curve_pulses(slope=1.02 * tm.ONE_POINT_SLOPE), fine_delays())[(85.0, 1.8)]
    assert curve_ratio(85.0 + hot) == pytest.approx(curve_ratio(85.0, slope=1.02 * tm.ONE_POINT_SLOPE), rel=1e-5)
    assert steep["one_point_error_c"] == pytest.approx(abs(hot), rel=1e-3)
    assert 1.0 < steep["one_point_error_c"] < 1.2
    assert steep["one_point_drift_c"] == pytest.approx(steep["one_point_error_c"], rel=1e-3)
    # a curvature twice the fixed one lowers ln(ratio) at both ends, so both read hot, 85 C the more
    bent = curve_pulses(curvature=2 * tm.ONE_POINT_CURVATURE)
    errors = tm.one_point_errors(bent, fine_delays())
    for temp in (-20.0, 85.0):
        expected = curve_ratio(temp, curvature=2 * tm.ONE_POINT_CURVATURE)
        assert curve_ratio(temp + errors[(temp, 1.8)]) == pytest.approx(expected, rel=1e-5)
    assert 1.0 < errors[(-20.0, 1.8)] < errors[(85.0, 1.8)]
    assert tm.one_point_figures(bent, fine_delays())["one_point_error_c"] == pytest.approx(errors[(85.0, 1.8)],
                                                                                       rel=1e-3)


def test_one_point_fails_on_missing_or_garbled_input():
    pulses = curve_pulses()
    with pytest.raises(tm.ModelError):
        tm.one_point_trim_of({key: value for key, value in pulses.items() if key[1] != tm.TRIM_VDD})
    with pytest.raises(tm.ModelError):
        tm.one_point_trim_of({key: value for key, value in pulses.items() if key[0] > 30})
    with pytest.raises(tm.ModelError):
        tm.log_ratio_at([20.0, 30.0, 40.0], [0.55, float("nan"), 0.51], 27.0)
    with pytest.raises(tm.ModelError):
        tm.log_ratio_at([20.0, 30.0, 30.0], [0.55, 0.53, 0.53], 27.0)
    with pytest.raises(tm.ModelError):
        tm.OnePointTrim(0.53).temperature(0.0)
    with pytest.raises(tm.ModelError):
        tm.OnePointTrim(0.53, 7e-3).temperature(0.5)
    with pytest.raises(tm.ModelError):
        tm.curve_temperature(10.0, -7e-3, -5e-6)
    with pytest.raises(tm.ModelError):
        tm.read_temperature_one_point(0, 10000, 0.53)
    with pytest.raises(tm.ModelError):
        tm.drift_pct(1e-3, 0.0)


# sensitivity, resolution and supply

def test_sensitivity_known_answer():
    pulses = [2e-6 * math.exp(-0.008 * temp) for temp in TEMPS]
    assert tm.sensitivity(TEMPS, pulses, -20.0) == pytest.approx(0.008, rel=1e-6)
    assert tm.sensitivity(TEMPS, pulses, 85.0) == pytest.approx(0.008, rel=1e-6)


def test_resolution_known_answer():
    assert tm.resolution(0.8e-9, 1e-6, 0.008) == pytest.approx(0.1)
    assert tm.resolution(0.4e-9, 1e-6, 0.008) == pytest.approx(0.05)


def test_supply_change_known_answer():
    assert tm.supply_change([1.999e-6, 2e-6, 2.001e-6], 2e-6) == pytest.approx(0.1)
    assert tm.supply_change([2.001e-6, 2e-6, 1.999e-6], 2e-6) == pytest.approx(0.1)
    assert tm.supply_change([1.99e-6, 2.0e-6, 1.99e-6], 2.0e-6) == pytest.approx(0.5)
    with pytest.raises(tm.ModelError):
        tm.supply_change([2e-6], 2e-6)


# noise

WHITE = np.logspace(0, 9, 91)


def test_charge_jitter_white_noise():
    # white current noise integrates to a charge variance of S * t / 2
    variance = tm.jitter_variance(WHITE, np.full_like(WHITE, 1e-12), lambda f: tm.charge_window(f, 2e-6, 0.5e-6))
    assert math.sqrt(variance) == pytest.approx(math.sqrt(1e-24 * 2e-6 / 2) / 0.5e-6, rel=0.02)


def test_threshold_jitter_white_noise():
    # 1 uV/sqrt(Hz) over a 10 MHz band is 3.16 mV, or 21 ns on a ramp of 0.15 V/us
    variance = tm.jitter_variance(WHITE, np.full_like(WHITE, 1e-6), lambda f: tm.threshold_window(f, 0.15e6, 1e7))
    assert math.sqrt(variance) == pytest.approx(math.sqrt(1e-12 * 1e7) / 0.15e6, rel=0.03)


def test_bandwidth_of_a_first_order_roll_off():
    gain = 0.5 / np.sqrt(1 + (WHITE / 2e7) ** 2)
    assert tm.bandwidth(WHITE, gain) == pytest.approx(2e7, rel=0.05)
    assert tm.bandwidth(WHITE, 0.5 / np.sqrt(1 + (WHITE / 2e5) ** 2)) == pytest.approx(2e5, rel=0.05)


def test_bandwidth_counts_from_above_the_peak():
    # a loop that lets the gain dip near 100 Hz and rise eightfold near 1 MHz before it falls
    shape = (1 - 0.6 * np.exp(-np.log(WHITE / 1e2) ** 2)) * (1 + 15 * np.exp(-np.log(WHITE / 1e6) ** 2))
    peaking = 0.5 * shape / np.sqrt(1 + (WHITE / 3e7) ** 2)
    assert tm.bandwidth(WHITE, peaking) == pytest.approx(3e7, rel=0.05)


def test_bandwidth_without_a_roll_off_fails():
    with pytest.raises(tm.ModelError):
        tm.bandwidth(WHITE, np.full_like(WHITE, 0.5))
    with pytest.raises(tm.ModelError):
        tm.bandwidth(WHITE[::-1], np.full_like(WHITE, 0.5))


def test_averaging_known_answer():
    assert tm.averaging(np.array([0.0, 1e3, 2e3]), 16, 1e-3) == pytest.approx([1.0, 1.0, 1.0])
    assert tm.averaging(np.array([500.0]), 16, 1e-3) == pytest.approx([0.0], abs=1e-20)
    assert tm.averaging(np.array([500.0]), 1, 1e-3) == pytest.approx([1.0])


def test_mean_of_readings_cuts_white_noise_by_their_number():
    density = np.full_like(WHITE, 1e-12)
    window = lambda f: tm.charge_window(f, 2e-6, 0.5e-6)  # noqa: E731
    one = tm.jitter_variance(WHITE, density, window)
    sixteen = tm.jitter_variance(WHITE, density, window, 16, 1e-3)
    assert sixteen == pytest.approx(one / 16, rel=0.03)


def test_mean_of_readings_keeps_shared_flicker():
    # noise only below 10 Hz is common to readings 1 ms apart and is not averaged away
    frequency = np.logspace(0, 6, 61)
    density = np.where(frequency <= 10, 1e-9, 1e-20)
    window = lambda f: tm.charge_window(f, 2e-6, 0.5e-6)  # noqa: E731
    one = tm.jitter_variance(frequency, density, window)
    sixteen = tm.jitter_variance(frequency, density, window, 16, 1e-3)
    assert sixteen == pytest.approx(one, rel=0.1)
    assert sixteen > one / 4


def test_noise_spectrum_garbled_fails():
    window = lambda f: tm.charge_window(f, 2e-6, 0.5e-6)  # noqa: E731
    with pytest.raises(tm.ModelError):
        tm.jitter_variance([1e3, 1e2], [1e-12, 1e-12], window)
    with pytest.raises(tm.ModelError):
        tm.jitter_variance([1e2, 1e3], [1e-12, float("nan")], window)
    with pytest.raises(tm.ModelError):
        tm.jitter_variance([1e2, 1e3], [1e-12], window)


def test_noise_in_degrees():
    assert tm.noise_in_degrees(3e-9, 2e-6, 0.0075) == pytest.approx(0.2)
    with pytest.raises(tm.ModelError):
        tm.noise_in_degrees(3e-9, 2e-6, 0.0)


def test_trim_gain():
    assert tm.trim_gain(0.0) == pytest.approx(1.0)
    assert tm.trim_gain(70.0) == pytest.approx(1.0)
    assert tm.trim_gain(35.0) == pytest.approx(math.sqrt(0.5))
    assert tm.trim_gain(-20.0) == pytest.approx(math.hypot(90 / 70, 20 / 70))


def test_error_with_noise_both_orders():
    first = {(0.0, 1.8): 0.5, (85.0, 1.8): -0.2}
    second = {(85.0, 1.8): -0.2, (0.0, 1.8): 0.5}
    expected = max(0.5 + 3 * math.hypot(0.1, 0.05), 0.2 + 3 * math.hypot(0.1, 0.05 * tm.trim_gain(85.0)))
    assert tm.error_with_noise(first, 0.1, 0.05) == pytest.approx(expected)
    assert tm.error_with_noise(second, 0.1, 0.05) == pytest.approx(expected)
    assert tm.error_with_noise({(85.0, 1.8): -1.0, (0.0, 1.8): 0.5}, 0.1, 0.0) == pytest.approx(1.3)
    with pytest.raises(tm.ModelError):
        tm.error_with_noise(first, -0.1, 0.05)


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


def test_read_lines_twice_fails():
    with pytest.raises(bench.BenchError):
        bench.read_lines("op 0 1.8 1e-7 0.3\nop 0 1.8 1e-7 0.3\n", "op")


def test_ramp_point_known_answer():
    # ramp at 0.1 V/us crosses 0.3 V 20 ns before the edge, 3 us after run
    t_run, t_out = 20e-9, 3.02e-6
    v_near = 0.3 + 0.1e6 * 17e-9
    v_far = 0.3 - 0.1e6 * 33e-9
    point = bench.ramp_point((27.0, 1.8), 0.3, (t_run, t_out, v_near, v_far, 1.001e-12, 0.95e-12, t_out - 60e-9))
    charge = 0.95e-12 + 0.051e-12 * 33 / 50
    assert point.t_cmp == pytest.approx(20e-9, abs=1e-15)
    assert point.c_ramp == pytest.approx(charge / 0.3)
    assert point.i_ramp == pytest.approx(charge / 2.98e-6)
    assert tm.t_pulse(point) == pytest.approx(t_out - t_run)


def test_ramp_point_needs_the_edge_on_the_forced_points():
    values = (20e-9, 3.02e-6, 0.3017, 0.2967, 1.001e-12, 0.95e-12)
    bench.ramp_point((27.0, 1.8), 0.3, values + (3.02e-6 - 94e-9,))
    with pytest.raises(bench.BenchError):
        bench.ramp_point((27.0, 1.8), 0.3, values + (3.02e-6 - 97e-9,))
    with pytest.raises(bench.BenchError):
        bench.ramp_point((27.0, 1.8), 0.3, values + (3.02e-6 - 3e-9,))


def test_crossing_rejects_falling_ramp():
    with pytest.raises(bench.BenchError):
        bench.crossing(0.3, 20e-9, 3e-6, 0.29, 0.31, 1e-12, 0.9e-12)


def test_block_points_without_trim_ramps_fail():
    log = (CASES / "blocks_good.log").read_text()
    operating = bench.read_lines(log, "op")
    with pytest.raises((bench.BenchError, tm.ModelError)):
        bench.block_points(operating, bench.read_lines(log, "pulse"), [(-20.0, 1.8), (85.0, 1.8)])
    with pytest.raises(bench.BenchError):
        bench.block_points({}, bench.read_lines(log, "pulse"), [(-20.0, 1.8)])


def test_stage_delays_plane():
    rings = {(-20.0, 1.7): [3.6e-9], (85.0, 1.7): [3.6e-9], (85.0, 1.9): [3.0e-9]}
    found = bench.stage_delays(rings, [(27.0, 1.7), (27.0, 1.9), (27.0, 1.8)])
    assert found[(27.0, 1.7)] == pytest.approx(0.6e-9)
    assert found[(27.0, 1.9)] == pytest.approx(0.5e-9)
    assert 0.5e-9 < found[(27.0, 1.8)] < 0.6e-9


def test_stage_delays_missing_point_fails():
    with pytest.raises(bench.BenchError):
        bench.stage_delays({(-20.0, 1.7): [3.6e-9]}, [(27.0, 1.8)])


def test_raw_state_known_answer():
    state = bench.read_raw_state(CASES / "settle_raw.txt")
    assert state == {"cmp": pytest.approx(1e-6), "i_load": pytest.approx(0.998), "xcmp.decide": pytest.approx(0.02)}
    lines = bench.nodeset_lines(dict(state, hold=0.0, v_ramp=0.0))
    assert lines == ".nodeset v(cmp)=1e-06 v(i_load)=0.998 v(xcmp.decide)=0.02"


def test_raw_state_garbled_fails(tmp_path):
    text = (CASES / "settle_raw.txt").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_raw_state(tmp_path / "short.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(bench.BenchError):
        bench.read_raw_state(tmp_path / "empty.raw")


def test_nominal_header():
    assert bench.nominal_header(".param MC_MM_SWITCH=1\n.param x=2\n") == ".param MC_MM_SWITCH=0\n.param x=2\n"
    assert bench.nominal_header(".param MC_MM_SWITCH=0\n") is None
    with pytest.raises(bench.BenchError):
        bench.nominal_header(".param x=2\n")


def spectra(threshold, current):
    frequency = np.logspace(0, 9, 91)
    gain = 0.5 / np.sqrt(1 + (frequency / 1e7) ** 2)
    cmp = np.column_stack([frequency, threshold * gain, np.full_like(frequency, threshold)])
    ramp = np.column_stack([frequency, np.full_like(frequency, current * bench.NOISE_LOAD)])
    return cmp, ramp


def test_noise_figures_known_answer():
    point = round_point(t_cmp=20e-9)
    cmp, ramp = spectra(1e-12, 1e-12)
    errors = {(27.0, 1.8): 0.3}
    figures = bench.noise_figures((0.3, 0.3002, 1e-6, 0.5e-6, 1.3e-7), cmp, ramp, point, 0.5e-9, 0.008, errors)
    jitter = math.sqrt(1e-24 * 2.02e-6 / 2) / 0.5e-6
    assert figures["jitter_ns_estimate"] == pytest.approx(jitter * 1e9, rel=0.02)
    assert figures["noise_c_estimate"] == pytest.approx(jitter / (2.02e-6 * 0.008), rel=0.02)
    assert figures["noise_trim_c_estimate"] == pytest.approx(figures["noise_c_estimate"] / 4, rel=0.05)
    assert figures["noise_overlap_na_estimate"] == pytest.approx(130.0)
    assert figures["noise_band_mhz_estimate"] == pytest.approx(10.0, rel=0.05)


def test_noise_figures_add_the_comparator():
    # 10 nV/sqrt(Hz) over 10 MHz is 31.6 uV, 105 ns on the 0.3 V/us ramp of round_point
    cmp, ramp = spectra(1e-8, 1e-16)
    figures = bench.noise_figures((0.3, 0.3, 1e-6, 0.5e-6, 1.3e-7), cmp, ramp, round_point(), 0.5e-9, 0.008,
                                  {(27.0, 1.8): 0.3})
    assert figures["jitter_ns_estimate"] == pytest.approx(math.sqrt(1e-16 * 1e7) / 0.15e6 * 1e9, rel=0.05)


def test_noise_figures_fail_on_a_tripped_comparator():
    cmp, ramp = spectra(1e-9, 1e-12)
    with pytest.raises(bench.BenchError):
        bench.noise_figures((0.3, 0.3, 1.8, 0.5e-6, 1.3e-7), cmp, ramp, round_point(), 0.5e-9, 0.008,
                            {(27.0, 1.8): 0.3})
    for held in (0.28, 0.302):
        with pytest.raises(bench.BenchError):
            bench.noise_figures((0.3, held, 1e-6, 0.5e-6, 1.3e-7), cmp, ramp, round_point(), 0.5e-9, 0.008,
                                {(27.0, 1.8): 0.3})


def test_read_spectrum_garbled_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("1 2 3\n4 5\n")
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(tmp_path / "bad.txt", 2)


def test_curves_header(tmp_path):
    path = tmp_path / "model_curves.csv"
    bench.write_curves(path, "tt", "0", [(-20.0, 1.8, 3e-6, 0.75, 0.1)])
    lines = path.read_text().splitlines()
    assert lines[0] == "corner,sample,temp_c,vdd,t_pulse_us,ratio,error_c"
    assert lines[1] == "tt,0,-20,1.8,3.000000,0.750000,0.1000"


# reading of a conversion

ONE_POINT_LOG = "one_point_ratio_room = 0.5313\none_point_slope = -0.007381\none_point_curvature = -4.891e-06\n"


def test_trim_figures_known_answer():
    log = "error_c = 0.3\nratio_trim_cold = 0.65\nratio_trim_hot = 0.38\nk2 = 0.00257\n" + ONE_POINT_LOG
    assert reading.trim_figures(log) == {"ratio_trim_cold": 0.65, "ratio_trim_hot": 0.38, "k2": 0.00257,
                                         "one_point_ratio_room": 0.5313, "one_point_slope": -0.007381,
                                         "one_point_curvature": -4.891e-06}


def test_trim_figures_missing_or_garbled_fails():
    with pytest.raises(tm.ModelError):
        reading.trim_figures("ratio_trim_cold = 0.65\nk2 = 0.00257\n" + ONE_POINT_LOG)
    with pytest.raises(tm.ModelError):
        reading.trim_figures("ratio_trim_cold = 0.65\nratio_trim_hot = 0.38\nk2 = 0.00257\n")
    with pytest.raises(ValueError):
        reading.trim_figures("ratio_trim_cold = 0.6x5\nratio_trim_hot = 0.38\nk2 = 0.00257\n" + ONE_POINT_LOG)
    with pytest.raises(tm.ModelError):
        reading.trim_figures("ratio_trim_cold = nan\nratio_trim_hot = 0.38\nk2 = 0.00257\n" + ONE_POINT_LOG)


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


def test_model_ratio_from_block_runs(monkeypatch):
    key = (27.0, 1.8)
    values = [20e-9, 3.02e-6, 0.3017, 0.2967, 1.001e-12, 0.95e-12, 2.96e-6]
    monkeypatch.setattr(agree.bench, "simulate_blocks", lambda env, keys, ramps: ({key: [0.5e-6, 0.3]}, {key: values}))
    monkeypatch.setattr(agree.bench, "run_ngspice", lambda deck, directory, name: "ring 27 1.8 3e-09\n")
    env = {"temp": 27.0, "vdd": 1.8, "header": "HEADER", "netlist": "CELLS", "directory": "."}
    ratio, pulse, block_pulse, shift = agree.model_ratio(env)
    assert block_pulse == pytest.approx(3e-6)
    assert pulse == pytest.approx(3e-6)
    assert ratio == tm.ratio(pulse, 0.5e-9)
    assert 0.749 < ratio < 0.751
    charge = 0.95e-12 + 0.051e-12 * 33 / 50
    assert shift == pytest.approx(100 * (charge / 2.98e-6 / 0.5e-6 - 1))
