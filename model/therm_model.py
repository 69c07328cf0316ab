import math
from dataclasses import dataclass, replace

import numpy as np

CLOCK_PERIOD = 31.25e-9
PRIME_CYCLES = 8
WINDOW_CYCLES = 128
WINDOW = WINDOW_CYCLES * CLOCK_PERIOD

TRIM_COLD = 0.0
TRIM_HOT = 70.0
TRIM_VDD = 1.8

# Second-order correction, one constant for every part and corner. It is the least-squares fit of
# fit_k2 to the typical corner's nominal part at 1.8 V over the model's temperatures (model bench,
# tt, nominal sample, printed there as k2_fit beside its drift from this value).
K2 = 2.80e-3

# One-point trim: ln(ratio) = ln(ratio at 27 C) + slope * u + curvature * u**2, with u = T - 27 C.
# The slope and curvature are the least-squares fit of fit_one_point to the typical corner's nominal
# part at 1.8 V (model bench, tt, nominal sample, printed there as one_point_slope_fit and
# one_point_curvature_fit beside their drift from these values). The run on the circuits of commit
# d0aff3e printed -7.3814e-3 and -4.8910e-6. ONE_POINT_RATIO is the same part's ratio at 27 C
# (0.531324), which only the linear-ratio trim kept for comparison needs.
ONE_POINT_TEMP = 27.0
ONE_POINT_SLOPE = -7.381e-3
ONE_POINT_CURVATURE = -4.891e-6
ONE_POINT_RATIO = 0.5313

# starting phases of the prime, in stage delays, over which the worst error is taken
PHASES = (0.0, 0.25, 0.5, 0.75)

# trim readings, each the mean of 16 conversions 1 ms apart
TRIM_READINGS = 16
TRIM_SPACING = 1e-3
NOISE_SIGMAS = 3

# The comb of the mean of the trim readings is integrated on a fine grid up to this many multiples
# of the reading rate, and averages to 1 / TRIM_READINGS above it.
COMB_PERIODS = 20
COMB_POINTS = 400


class ModelError(Exception):
    pass


def finite(value, name):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise ModelError(f"{name} = {value!r} is not a finite number")
    return float(value)


# block results

@dataclass(frozen=True)
class BlockPoint:
    """Block results at one temperature and supply.

    i_ramp is the mean ramp current while the ramp rises, c_ramp the ramp's charge at the trip over
    the threshold voltage (MIM and the sense gate), and t_cmp the time from the ramp's crossing of
    the threshold to the comparator's output edge.
    """

    temp: float
    vdd: float
    i_ramp: float
    v_threshold: float
    c_ramp: float
    t_cmp: float

    def check(self):
        for name in ("i_ramp", "v_threshold", "c_ramp"):
            value = finite(getattr(self, name), name)
            if not value > 0:
                raise ModelError(f"{name} = {value!r} at {self.temp:g} C, {self.vdd:g} V")
        # an offset from mismatch that trips the comparator before the crossing makes t_cmp negative
        if not abs(finite(self.t_cmp, "t_cmp")) < 1e-6:
            raise ModelError(f"t_cmp = {self.t_cmp!r} at {self.temp:g} C, {self.vdd:g} V")
        return self


def q_trip(point):
    point.check()
    return point.c_ramp * point.v_threshold


def t_pulse(point):
    point.check()
    return point.c_ramp * point.v_threshold / point.i_ramp + point.t_cmp


def interpolate(temp, cold, hot, value_cold, value_hot):
    return value_cold + (value_hot - value_cold) * (temp - cold) / (hot - cold)


def grid_points(operating, ramps, temps, supplies, mid_supply=TRIM_VDD):
    """BlockPoint at every temperature and supply of the grid.

    operating holds (i_ramp, v_threshold) from operating points at every key, with the ramp held
    at half the threshold. ramps holds BlockPoints from ramp transients at a few temperatures at
    mid supply and at both ends of the range at every supply. The ramp's share of the current, the
    capacitance and t_cmp are interpolated in temperature at mid supply, and their change with the
    supply is interpolated between the two ends.
    """
    cold, hot = min(temps), max(temps)
    needed = [(temp, mid_supply) for temp in (cold, hot, TRIM_COLD, TRIM_HOT)]
    needed += [(end, vdd) for end in (cold, hot) for vdd in supplies]
    missing = [key for key in needed if key not in ramps]
    if missing:
        raise ModelError(f"no ramp at {missing}")
    missing = [key for key in list(ramps) + [(temp, vdd) for temp in temps for vdd in supplies] if key not in operating]
    if missing:
        raise ModelError(f"no operating point at {missing}")

    # the ramp's share of the held current, its capacitance and t_cmp
    def measured(key):
        ramp = ramps[key]
        return np.array([ramp.i_ramp / operating[key][0], ramp.c_ramp, ramp.t_cmp])

    mid_temps = sorted(temp for temp, vdd in ramps if vdd == mid_supply)
    mid_values = np.array([measured((temp, mid_supply)) for temp in mid_temps])

    points = {}
    for temp in temps:
        at_mid = np.array([np.interp(temp, mid_temps, column) for column in mid_values.T])
        for vdd in supplies:
            key = (temp, vdd)
            if key in ramps:
                points[key] = ramps[key].check()
                continue
            shift = interpolate(temp, cold, hot, measured((cold, vdd)) - measured((cold, mid_supply)),
                                measured((hot, vdd)) - measured((hot, mid_supply)))
            share, capacitance, delay = at_mid + shift
            i_held, v_threshold = operating[key]
            points[key] = BlockPoint(temp, vdd, i_held * share, v_threshold, capacitance, delay).check()
    return points


# counts

def counts(pulse, stage_delay, phase=0.0):
    """count_sense and count_window, with the ring's position carried from the prime to the window."""
    if not (stage_delay > 0 and pulse > 0):
        raise ModelError(f"pulse {pulse!r} and stage delay {stage_delay!r} must be positive")
    position = phase + PRIME_CYCLES * CLOCK_PERIOD / stage_delay
    p0 = math.floor(position)
    position += pulse / stage_delay
    p1 = math.floor(position)
    position += WINDOW / stage_delay
    p2 = math.floor(position)
    return p1 - p0, p2 - p1


def ratio(pulse, stage_delay, phase=0.0):
    sense, window = counts(pulse, stage_delay, phase)
    if window <= 0:
        raise ModelError("empty window count")
    return sense / window


def ideal_ratio(pulse):
    if not pulse > 0:
        raise ModelError(f"pulse {pulse!r} must be positive")
    return pulse / WINDOW


# trim and correction

def linear_temperature(reading, ratio_cold, ratio_hot):
    if ratio_hot == ratio_cold:
        raise ModelError("the two trim points give the same ratio")
    return (TRIM_HOT - TRIM_COLD) * (reading - ratio_cold) / (ratio_hot - ratio_cold) + TRIM_COLD


def corrected_temperature(linear, k2=K2):
    return linear + k2 * linear * (linear - TRIM_HOT)


@dataclass(frozen=True)
class Trim:
    ratio_cold: float
    ratio_hot: float
    k2: float = K2

    def temperature(self, reading):
        return corrected_temperature(linear_temperature(reading, self.ratio_cold, self.ratio_hot), self.k2)


def trim_of(pulses):
    """Two-point trim from the ideal ratios at the trim points, at which the readings are averaged."""
    return Trim(ideal_ratio(pulses[(TRIM_COLD, TRIM_VDD)]), ideal_ratio(pulses[(TRIM_HOT, TRIM_VDD)]))


def fit_k2(temps, linear):
    """Least-squares k2 of corrected_temperature against the true temperatures."""
    temps = np.asarray(temps, dtype=float)
    linear = np.asarray(linear, dtype=float)
    shape = linear * (linear - TRIM_HOT)
    if not np.any(shape):
        raise ModelError("no curvature term to fit")
    return float(-np.sum((linear - temps) * shape) / np.sum(shape * shape))


def k2_drift(k2_fit, k2=K2):
    """Move of the fitted constant from the fixed one, in percent of the fixed one."""
    if not k2 > 0:
        raise ModelError(f"k2 = {k2!r} must be positive")
    return 100 * abs(finite(k2_fit, "k2_fit") - k2) / k2


# one-point trim

def log_ratio_at(temps, ratios, at):
    """ln(ratio) at temperature at, quadratic through the three grid temperatures nearest to it.

    A grid point at exactly at is taken as it is.
    """
    temps = np.asarray(temps, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if (temps.ndim != 1 or temps.shape != ratios.shape or len(temps) < 3 or len(set(temps)) != len(temps)
            or not np.all(np.isfinite(temps)) or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0)):
        raise ModelError("one-point trim needs three distinct temperatures or more with positive ratios")
    if not temps.min() <= at <= temps.max():
        raise ModelError(f"{at:g} C lies outside the grid from {temps.min():g} C to {temps.max():g} C")
    logs = np.log(ratios)
    exact = np.nonzero(temps == at)[0]
    if len(exact):
        return float(logs[exact[0]])
    nearest = np.argsort(np.abs(temps - at), kind="stable")[:3]
    return float(np.polyval(np.polyfit(temps[nearest], logs[nearest], 2), at))


def curve_temperature(log_change, slope, curvature, room=ONE_POINT_TEMP):
    """Temperature at which slope * u + curvature * u**2 equals log_change, u = T - room.

    The root taken is the one that tends to log_change / slope as the curvature vanishes.
    """
    log_change = finite(log_change, "ln(ratio) change")
    if not finite(slope, "slope") < 0:
        raise ModelError(f"slope {slope!r} of ln(ratio) must be negative")
    discriminant = slope * slope + 4 * finite(curvature, "curvature") * log_change
    if discriminant < 0:
        raise ModelError(f"ln(ratio) change {log_change:g} lies beyond the fixed curve's turning point")
    return room + 2 * log_change / (slope - math.sqrt(discriminant))


@dataclass(frozen=True)
class OnePointTrim:
    """Offset of ln(ratio) from one reading at ONE_POINT_TEMP, with its slope and curvature fixed."""

    ratio_room: float
    slope: float = ONE_POINT_SLOPE
    curvature: float = ONE_POINT_CURVATURE

    def temperature(self, reading):
        if not (finite(reading, "ratio") > 0 and finite(self.ratio_room, "ratio_room") > 0):
            raise ModelError(f"ratios {reading!r} and {self.ratio_room!r} must be positive")
        return curve_temperature(math.log(reading / self.ratio_room), self.slope, self.curvature)


@dataclass(frozen=True)
class LinearOnePointTrim:
    """Offset of the ratio itself from one reading, with the nominal part's curve fixed.

    This is the trim that the one-point mode does not use. A gain on the pulse scales the ratio's
    slope as well, and the fixed curve leaves it as (gain - 1) * (T - 27 C).
    """

    ratio_room: float
    ratio_nominal: float = ONE_POINT_RATIO
    slope: float = ONE_POINT_SLOPE
    curvature: float = ONE_POINT_CURVATURE

    def temperature(self, reading):
        share = 1 + (finite(reading, "ratio") - finite(self.ratio_room, "ratio_room")) / self.ratio_nominal
        if not (self.ratio_nominal > 0 and share > 0):
            raise ModelError(f"ratio {reading!r} lies beyond the fixed curve")
        return curve_temperature(math.log(share), self.slope, self.curvature)


def one_point_trim_of(pulses, kind=OnePointTrim):
    """One-point trim from the ideal ratios at mid supply, interpolated to ONE_POINT_TEMP."""
    temps = sorted(temp for temp, vdd in pulses if vdd == TRIM_VDD)
    ratios = [ideal_ratio(pulses[(temp, TRIM_VDD)]) for temp in temps]
    return kind(math.exp(log_ratio_at(temps, ratios, ONE_POINT_TEMP)))


def fit_one_point(temps, ratios):
    """Least-squares slope and curvature of ln(ratio), through its value at ONE_POINT_TEMP."""
    temps = np.asarray(temps, dtype=float)
    offset = temps - ONE_POINT_TEMP
    change = np.log(np.asarray(ratios, dtype=float)) - log_ratio_at(temps, ratios, ONE_POINT_TEMP)
    basis = np.column_stack([offset, offset * offset])
    if np.linalg.matrix_rank(basis) < 2:
        raise ModelError("no slope and curvature to fit")
    (slope, curvature), *_ = np.linalg.lstsq(basis, change, rcond=None)
    return float(slope), float(curvature)


def drift_pct(fitted, fixed):
    """Move of a fitted constant from the fixed one, in percent of the fixed one."""
    if not finite(fixed, "fixed constant") != 0:
        raise ModelError("a fixed constant of zero has no drift in percent")
    return 100 * abs(finite(fitted, "fitted constant") - fixed) / abs(fixed)


def one_point_errors(pulses, delays, kind=OnePointTrim):
    """Error of the counted ratio at every key after a one-point trim, worst over the prime's phase."""
    trim = one_point_trim_of(pulses, kind)
    return {key: worst_abs([trim.temperature(ratio(pulse, delays[key], phase)) - key[0] for phase in PHASES])
            for key, pulse in pulses.items()}


def one_point_figures(pulses, delays):
    """One-point error, in ln(ratio) and on the linear ratio, and the fit of the part's own curve."""
    temps = sorted(temp for temp, vdd in pulses if vdd == TRIM_VDD)
    ratios = [ideal_ratio(pulses[(temp, TRIM_VDD)]) for temp in temps]
    trim = one_point_trim_of(pulses)
    slope_fit, curvature_fit = fit_one_point(temps, ratios)
    refitted = OnePointTrim(trim.ratio_room, slope_fit, curvature_fit)
    drift = worst_abs([trim.temperature(value) - refitted.temperature(value) for value in ratios])
    return {
        "one_point_error_c": abs(worst_abs(one_point_errors(pulses, delays).values())),
        "one_point_linear_error_c": abs(worst_abs(one_point_errors(pulses, delays, LinearOnePointTrim).values())),
        "one_point_ratio_room": trim.ratio_room,
        "one_point_slope": ONE_POINT_SLOPE,
        "one_point_curvature": ONE_POINT_CURVATURE,
        "one_point_slope_fit": slope_fit,
        "one_point_curvature_fit": curvature_fit,
        "one_point_slope_drift_pct": drift_pct(slope_fit, ONE_POINT_SLOPE),
        "one_point_curvature_drift_pct": drift_pct(curvature_fit, ONE_POINT_CURVATURE),
        "one_point_drift_c": abs(drift),
    }


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ModelError("nothing to take the worst of")
    for value in values:
        finite(value, "value")
    return max(values, key=abs)


# error after trim

def ideal_errors(pulses):
    """Error of the unquantized ratio at every key, the part trimmed at its own trim points."""
    trim = trim_of(pulses)
    return {key: trim.temperature(ideal_ratio(pulse)) - key[0] for key, pulse in pulses.items()}


def read_errors(pulses, delays):
    """Error of the counted ratio at every key, worst over the prime's starting phase."""
    trim = trim_of(pulses)
    return {key: worst_abs([trim.temperature(ratio(pulse, delays[key], phase)) - key[0] for phase in PHASES])
            for key, pulse in pulses.items()}


def error_split(points, delays, nominal=None):
    """Worst error after trim and its parts by cause, each in C.

    The parts are taken by adding one cause at a time to the part at mid supply, each version
    trimmed on its own: the curvature that the fixed correction leaves on the nominal part's
    reference current and threshold with no comparator delay; the reference's mismatch, its own
    ramp current in place of the nominal one; the comparator's delay and offset, with its threshold
    voltage (the threshold device's own offset); the supply, untrimmed at 1.7 V and 1.9 V; and the
    quantization of both counts. nominal maps each temperature to the nominal part's i_ramp and
    v_threshold at mid supply; without it the part is its own nominal.
    """
    temps = sorted({temp for temp, vdd in points})
    mid = {temp: points[(temp, TRIM_VDD)] for temp in temps}
    if nominal is None:
        nominal = {temp: (point.i_ramp, point.v_threshold) for temp, point in mid.items()}
    missing = [temp for temp in temps if temp not in nominal]
    if missing:
        raise ModelError(f"no nominal part at {missing}")

    def errors(make):
        return ideal_errors({(temp, TRIM_VDD): t_pulse(make(temp, point)) for temp, point in mid.items()})

    curvature = errors(lambda temp, point: replace(point, i_ramp=nominal[temp][0], v_threshold=nominal[temp][1],
                                                   t_cmp=0.0))
    reference = errors(lambda temp, point: replace(point, v_threshold=nominal[temp][1], t_cmp=0.0))
    comparator = errors(lambda temp, point: point)
    pulses = {key: t_pulse(point) for key, point in points.items()}
    supplied = ideal_errors(pulses)
    read = read_errors(pulses, delays)

    def change(after, before, key_of=lambda key: key):
        return abs(worst_abs([after[key] - before[key_of(key)] for key in after]))

    return {
        "error_c": abs(worst_abs(read.values())),
        "error_curvature_c": abs(worst_abs(curvature.values())),
        "error_reference_c": change(reference, curvature),
        "error_comparator_c": change(comparator, reference),
        "error_supply_c": change(supplied, comparator, lambda key: (key[0], TRIM_VDD)),
        "error_quantization_c": change(read, supplied),
    }, read


# sensitivity, resolution and supply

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


def evaluate(points, delays, nominal=None):
    """Figures of the model over its grid, and the error at every key."""
    temps = sorted({temp for temp, vdd in points})
    supplies = sorted({vdd for temp, vdd in points})
    cold, hot = temps[0], temps[-1]
    pulses = {key: t_pulse(point) for key, point in points.items()}
    figures, errors = error_split(points, delays, nominal)

    mid = [pulses[(temp, TRIM_VDD)] for temp in temps]
    slopes = {temp: sensitivity(temps, mid, temp) for temp in temps}
    trim = trim_of(pulses)
    linear = [linear_temperature(ideal_ratio(pulse), trim.ratio_cold, trim.ratio_hot) for pulse in mid]
    k2_fit = fit_k2(temps, linear)
    cmp_supply = [abs(points[(temp, supplies[-1])].t_cmp - points[(temp, supplies[0])].t_cmp) for temp in (cold, hot)]
    figures.update({
        "resolution_c": max(resolution(delays[key], pulses[key], slopes[key[0]]) for key in points),
        "pulse_supply_pct": max(supply_change([pulses[(temp, vdd)] for vdd in supplies], pulses[(temp, TRIM_VDD)])
                                for temp in temps),
        "sensitivity_cold_pct_per_k": 100 * slopes[cold],
        "sensitivity_hot_pct_per_k": 100 * slopes[hot],
        "c_ramp_cold_pf": points[(cold, TRIM_VDD)].c_ramp * 1e12,
        "c_ramp_hot_pf": points[(hot, TRIM_VDD)].c_ramp * 1e12,
        "t_cmp_supply_ns": max(cmp_supply) * 1e9,
        "t_cmp_cold_ns": points[(cold, TRIM_VDD)].t_cmp * 1e9,
        "t_cmp_hot_ns": points[(hot, TRIM_VDD)].t_cmp * 1e9,
        "t_pulse_cold_us": pulses[(cold, TRIM_VDD)] * 1e6,
        "t_pulse_hot_us": pulses[(hot, TRIM_VDD)] * 1e6,
        "stage_delay_hot_ns": max(delays[(hot, vdd)] for vdd in supplies) * 1e9,
        "ratio_trim_cold": trim.ratio_cold,
        "ratio_trim_hot": trim.ratio_hot,
        "k2": K2,
        "k2_fit": k2_fit,
        "k2_drift_pct": k2_drift(k2_fit),
    })
    figures.update(one_point_figures(pulses, delays))
    rows = [(temp, vdd, pulses[(temp, vdd)], ideal_ratio(pulses[(temp, vdd)]), errors[(temp, vdd)])
            for temp in temps for vdd in supplies]
    return figures, rows


def read_temperature(count_sense, count_window, ratio_cold, ratio_hot, k2=K2):
    """Temperature that the trim reads from one conversion's two counts."""
    if not (count_sense > 0 and count_window > 0):
        raise ModelError(f"counts {count_sense!r} and {count_window!r} must be positive")
    return Trim(ratio_cold, ratio_hot, k2).temperature(count_sense / count_window)


def read_temperature_one_point(count_sense, count_window, ratio_room, slope=ONE_POINT_SLOPE,
                               curvature=ONE_POINT_CURVATURE):
    """Temperature that the one-point trim reads from one conversion's two counts."""
    if not (count_sense > 0 and count_window > 0):
        raise ModelError(f"counts {count_sense!r} and {count_window!r} must be positive")
    return OnePointTrim(ratio_room, slope, curvature).temperature(count_sense / count_window)


# noise

def spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if (frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2
            or not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density))
            or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(density < 0)):
        raise ModelError("noise spectrum garbled")
    return frequency, density


def charge_window(frequency, pulse, current):
    """Squared transfer from ramp current noise to timing, the charge integrated over the pulse."""
    frequency = np.asarray(frequency, dtype=float)
    return (np.sin(math.pi * frequency * pulse) / (math.pi * frequency * current)) ** 2


def threshold_window(frequency, slope, bandwidth):
    """Squared transfer from input-referred voltage noise to timing, within the comparator's band.

    Above its band the input-referred noise rises only because the comparator's gain falls, so it
    is left out there.
    """
    frequency = np.asarray(frequency, dtype=float)
    return np.where(frequency <= bandwidth, 1 / slope ** 2, 0.0)


def bandwidth(frequency, gain):
    """Frequency above the gain's peak where it falls to its lowest-frequency value over sqrt(2)."""
    frequency, gain = spectrum(frequency, np.abs(np.asarray(gain, dtype=float)))
    if not gain[0] > 0:
        raise ModelError("no gain at the lowest frequency")
    level = gain[0] / math.sqrt(2)
    peak = int(np.argmax(gain))
    below = np.nonzero(gain[peak:] < level)[0]
    if len(below) == 0:
        raise ModelError("the gain never falls out of its band")
    index = peak + below[0]
    share = (math.log(level) - math.log(gain[index - 1])) / (math.log(gain[index]) - math.log(gain[index - 1]))
    return float(math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) -
                                                                     math.log(frequency[index - 1]))))


def averaging(frequency, readings, spacing):
    """Power gain of the mean of readings taken spacing apart."""
    phase = math.pi * np.asarray(frequency, dtype=float) * spacing
    numerator = np.sin(readings * phase)
    denominator = readings * np.sin(phase)
    gain = np.ones_like(phase)
    away = np.abs(denominator) > 1e-12 * readings
    gain[away] = (numerator[away] / denominator[away]) ** 2
    return gain


def jitter_variance(frequency, density, window, readings=1, spacing=TRIM_SPACING):
    """Variance of the timing of the mean of readings, from a one-sided noise density.

    window(frequency) is the squared transfer to timing. The spectrum is interpolated in log-log
    between its points, so that flicker is integrated from its lowest frequency.
    """
    frequency, density = spectrum(frequency, density)
    power = np.maximum(density, 1e-300) ** 2

    def level(at):
        return np.exp(np.interp(np.log(at), np.log(frequency), np.log(power)))

    fine = np.geomspace(frequency[0], frequency[-1], 200 * max(1, int(np.log10(frequency[-1] / frequency[0]))) + 1)
    if readings == 1:
        return float(np.trapezoid(level(fine) * window(fine), fine))
    split = min(COMB_PERIODS / spacing, frequency[-1])
    low = np.union1d(fine[fine < split], np.linspace(frequency[0], split, COMB_PERIODS * COMB_POINTS + 1))
    high = fine[fine >= split]
    variance = np.trapezoid(level(low) * window(low) * averaging(low, readings, spacing), low)
    if len(high) > 1:
        variance += np.trapezoid(level(high) * window(high), high) / readings
    return float(variance)


def noise_in_degrees(jitter, pulse, slope):
    if not (pulse > 0 and slope > 0 and jitter >= 0):
        raise ModelError("noise in degrees needs a positive pulse and sensitivity")
    return jitter / (pulse * slope)


def trim_gain(temp):
    """How the independent errors of the two trim readings add at temp, for equal errors of 1."""
    return math.hypot((TRIM_HOT - temp) / (TRIM_HOT - TRIM_COLD), (temp - TRIM_COLD) / (TRIM_HOT - TRIM_COLD))


def error_with_noise(errors, reading_noise, trim_noise):
    """Worst of the trimmed error plus NOISE_SIGMAS times the noise of a reading of a trimmed part."""
    if not (reading_noise >= 0 and trim_noise >= 0):
        raise ModelError("noise must not be negative")
    return max(abs(error) + NOISE_SIGMAS * math.hypot(reading_noise, trim_gain(key[0]) * trim_noise)
               for key, error in errors.items())
