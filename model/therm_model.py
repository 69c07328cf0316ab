import math
from dataclasses import dataclass

import numpy as np

CLOCK_PERIOD = 31.25e-9
PRIME_CYCLES = 8
WINDOW_CYCLES = 128

TRIM_COLD = 0.0
TRIM_HOT = 70.0
TRIM_VDD = 1.8

# Second-order correction, one constant for every part and corner. It is the least-squares fit of
# fit_k2 to the typical corner's nominal sample at 1.8 V over the model's temperatures (model bench,
# tt, sample 0, printed there as k2_fit).
K2 = 2.57e-3

# starting phases of the prime, in stage delays, over which the worst error is taken
PHASES = (0.0, 0.25, 0.5, 0.75)


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class BlockPoint:
    """Block results at one temperature and supply."""

    temp: float
    vdd: float
    i_ramp: float
    q_trip: float
    v_threshold: float
    t_cmp: float

    def check(self):
        for name in ("i_ramp", "q_trip", "v_threshold"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} = {value!r} at {self.temp:g} C, {self.vdd:g} V")
        # t_cmp counts from the threshold device's voltage, so an offset from mismatch that trips
        # the comparator early makes it negative
        if not (math.isfinite(self.t_cmp) and abs(self.t_cmp) < 1e-6):
            raise ModelError(f"t_cmp = {self.t_cmp!r} at {self.temp:g} C, {self.vdd:g} V")


def t_pulse(point):
    point.check()
    return point.q_trip / point.i_ramp + point.t_cmp


def c_ramp(point):
    point.check()
    return point.q_trip / point.v_threshold


def counts(pulse, stage_delay, phase=0.0):
    """count_sense and count_window, with the ring's position carried from the prime to the window."""
    if not (stage_delay > 0 and pulse > 0):
        raise ModelError(f"pulse {pulse!r} and stage delay {stage_delay!r} must be positive")
    position = phase + PRIME_CYCLES * CLOCK_PERIOD / stage_delay
    p0 = math.floor(position)
    position += pulse / stage_delay
    p1 = math.floor(position)
    position += WINDOW_CYCLES * CLOCK_PERIOD / stage_delay
    p2 = math.floor(position)
    return p1 - p0, p2 - p1


def ratio(pulse, stage_delay, phase=0.0):
    sense, window = counts(pulse, stage_delay, phase)
    if window <= 0:
        raise ModelError("empty window count")
    return sense / window


def linear_temperature(reading, ratio_cold, ratio_hot):
    if ratio_hot == ratio_cold:
        raise ModelError("the two trim points give the same ratio")
    return (TRIM_HOT - TRIM_COLD) * (reading - ratio_cold) / (ratio_hot - ratio_cold) + TRIM_COLD


def corrected_temperature(linear, k2=K2):
    return linear + k2 * linear * (linear - TRIM_HOT)


def fit_k2(temps, linear):
    """Least-squares k2 of corrected_temperature against the true temperatures."""
    temps = np.asarray(temps, dtype=float)
    linear = np.asarray(linear, dtype=float)
    shape = linear * (linear - TRIM_HOT)
    if not np.any(shape):
        raise ModelError("no curvature term to fit")
    return float(-np.sum((linear - temps) * shape) / np.sum(shape * shape))


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ModelError("nothing to take the worst of")
    for value in values:
        if not math.isfinite(value):
            raise ModelError(f"value {value!r} is not finite")
    return max(values, key=abs)


def sensitivity(temps, pulses, at):
    """abs(d ln t_pulse / dT) in 1/K at temperature at, from a quadratic fit of ln t_pulse."""
    temps = np.asarray(temps, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if len(temps) < 3 or np.any(pulses <= 0):
        raise ModelError("sensitivity needs three positive pulses or more")
    fit = np.polyfit(temps, np.log(pulses), 2)
    return float(abs(np.polyval(np.polyder(fit), at)))


def resolution(stage_delay, pulse, slope):
    """Temperature step of one count of the sense gate, in C."""
    if not (slope > 0 and pulse > 0):
        raise ModelError("resolution needs a positive pulse and sensitivity")
    return stage_delay / (pulse * slope)


def supply_change(pulses, pulse_mid):
    """Spread of t_pulse over the supply range, in percent of the mid-supply pulse.

    The spread and not the end-to-end change is taken, because the pulse need not be monotonic in
    the supply (ss, -20 C).
    """
    pulses = list(pulses)
    if len(pulses) < 2 or not pulse_mid > 0:
        raise ModelError("supply change needs two pulses or more and a positive mid-supply pulse")
    return 100.0 * (max(pulses) - min(pulses)) / pulse_mid


def interpolate(temp, cold, hot, value_cold, value_hot):
    return value_cold + (value_hot - value_cold) * (temp - cold) / (hot - cold)


def charge_jitter(frequency, current_density, pulse, current):
    """Timing jitter from current noise integrated on the ramp over the pulse, in s.

    current_density is the one-sided noise current density in A/sqrt(Hz).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(current_density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ModelError("noise spectrum garbled")
    window = (np.sin(math.pi * frequency * pulse) / (math.pi * frequency)) ** 2
    variance = np.trapezoid(density ** 2 * window, frequency)
    return math.sqrt(variance) / current


def threshold_jitter(voltage_rms, slope):
    return voltage_rms / slope
