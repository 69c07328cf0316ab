"""Counts, pulse width and count error of a whole-circuit run, from the deck's whole.dat."""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))
import logic_power  # noqa: E402

RING_NODES = ("v(xtherm.xring.xgro.a)", "v(xtherm.xring.xgro.b)", "v(xtherm.xring.xgro.c)")
ENABLE = "v(xtherm.xring.xgro.en)"
RAMP_RUN = "v(xtherm.ramp_run)"
COMPARATOR = "v(xtherm.cmp)"
DONE = "v(done)"
SUPPLY = "i(vsupply)"
TEST_GATE = "v(test_gate_pin)"

# counts are registered on the edge that raises done; read them once the bridges have settled
COUNT_SETTLE = 2e-9

# one conversion every millisecond; the span of a conversion runs from 0.5 us before the prime to
# 1 us after done, and the idle current is averaged from 3 us after done to the end of the run
SAMPLE_PERIOD = 1e-3
BEFORE_PRIME = 0.5e-6
AFTER_DONE = 1e-6
IDLE_FROM = 3e-6
IDLE_LEAST = 5e-6


class MeasureError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header line starting with 'time'")
    if not rows:
        raise MeasureError(f"{path}: no data")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed number: {error}") from error
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def edges(time, signal, low, high):
    """Times of full transitions, crossing low and high in turn; +1 rising, -1 falling."""
    state = None
    found = []
    for when, value in zip(time, signal):
        if value >= high and state != 1:
            if state is not None:
                found.append((when, 1))
            state = 1
        elif value <= low and state != 0:
            if state is not None:
                found.append((when, -1))
            state = 0
    return found


def rising(time, signal, low, high):
    return [when for when, direction in edges(time, signal, low, high) if direction > 0]


def crossing(time, signal, level, after):
    """First time after 'after' at which the signal rises through level, interpolated."""
    above = signal >= level
    for index in np.nonzero(above[1:] & ~above[:-1])[0] + 1:
        if time[index] > after:
            previous = index - 1
            fraction = (level - signal[previous]) / (signal[index] - signal[previous])
            return time[previous] + fraction * (time[index] - time[previous])
    raise MeasureError(f"no rising crossing of {level:.3f} V after {after * 1e6:.3f} us")


def value_at(time, signal, when):
    index = np.searchsorted(time, when)
    if index >= len(time):
        raise MeasureError(f"no sample at {when * 1e6:.3f} us")
    return signal[index]


def rising_crossings(time, signal, level, start, stop):
    """Interpolated times at which the signal rises through level within [start, stop)."""
    above = signal >= level
    index = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    when = time[index - 1] + fraction * (time[index] - time[index - 1])
    return when[(when >= start) & (when < stop)]


def ring_period(table, vdd, start, stop):
    """Mean period of ring node a from its interpolated rising crossings within [start, stop)."""
    when = rising_crossings(column(table, "time"), column(table, RING_NODES[0]), 0.5 * vdd, start, stop)
    if len(when) < 3:
        raise MeasureError(f"{len(when)} rising edges of node a between {start * 1e6:.3f} us and {stop * 1e6:.3f} us")
    return (when[-1] - when[0]) / (len(when) - 1)


def ring_edges(table, vdd):
    time = column(table, "time")
    found = []
    for node in RING_NODES:
        found.extend(when for when, _ in edges(time, column(table, node), 0.3 * vdd, 0.7 * vdd))
    return np.sort(np.array(found))


def between(times, start, stop):
    return int(np.count_nonzero((times >= start) & (times < stop)))


def supply(table):
    return float(np.median(column(table, "v(vdd)")))


def logic_counts(table, done_time):
    time = column(table, "time")
    when = done_time + COUNT_SETTLE
    return (int(round(value_at(time, column(table, "count_sense"), when))),
            int(round(value_at(time, column(table, "count_window"), when))))


def conversion_gates(table, vdd):
    """Openings of the prime, the sense gate and the window, and the time of done."""
    time = column(table, "time")
    gates = rising(time, column(table, ENABLE), 0.3 * vdd, 0.7 * vdd)
    dones = rising(time, column(table, DONE), 0.3 * vdd, 0.7 * vdd)
    if not dones:
        raise MeasureError("the conversion never raised done")
    gates = [when for when in gates if when < dones[0]]
    if len(gates) != 3:
        raise MeasureError(f"{len(gates)} ring gates before done, expected prime, sense and window")
    return gates, dones[0]


def measure_conversion(table):
    vdd = supply(table)
    time = column(table, "time")
    gates, done = conversion_gates(table, vdd)
    ring = ring_edges(table, vdd)
    ring_sense = between(ring, gates[1], gates[2])
    ring_window = between(ring, gates[2], done)
    count_sense, count_window = logic_counts(table, done)
    if count_sense == 0 or count_window == 0:
        raise MeasureError(f"a zero count: count_sense {count_sense}, count_window {count_window}")

    start = crossing(time, column(table, RAMP_RUN), 0.5 * vdd, gates[0])
    stop = crossing(time, column(table, COMPARATOR), 0.5 * vdd, start)
    period = ring_period(table, vdd, gates[2], done)
    escape = ring[ring >= gates[0]]
    if len(escape) == 0:
        raise MeasureError("the ring never moved after the prime opened")
    return {
        "ratio": count_sense / count_window,
        "count_sense": count_sense,
        "count_window": count_window,
        "ring_sense": ring_sense,
        "ring_window": ring_window,
        "count_error": max(abs(count_sense - ring_sense), abs(count_window - ring_window)),
        "pulse_us": (stop - start) * 1e6,
        "period_ns": period * 1e9,
        "escape_periods": (escape[0] - gates[0]) / period,
    }


def integral(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def measure_power(table):
    """Analog supply current at one conversion a millisecond, from one conversion and the idle after it.

    The logic runs in d_cosim here and draws nothing, so its share is added by add_logic."""
    conversion = measure_conversion(table)
    vdd = supply(table)
    time = column(table, "time")
    current = -column(table, SUPPLY)
    gates, done = conversion_gates(table, vdd)
    start, stop = gates[0] - BEFORE_PRIME, done + AFTER_DONE
    idle_start, idle_stop = done + IDLE_FROM, time[-1]
    if idle_stop - idle_start < IDLE_LEAST:
        raise MeasureError(f"only {(idle_stop - idle_start) * 1e6:.2f} us of idle after the conversion")
    charge = integral(time, current, start, stop)
    idle = integral(time, current, idle_start, idle_stop) / (idle_stop - idle_start)
    if charge <= 0 or idle <= 0:
        raise MeasureError("the supply delivered no charge")
    average = (charge + idle * (SAMPLE_PERIOD - (stop - start))) / SAMPLE_PERIOD
    running = float(np.sum(np.diff(time) * (column(table, ENABLE)[:-1] > 0.5 * vdd)))
    return {
        "iavg_analog_ua": average * 1e6,
        "conversion_nc": charge * 1e9,
        "idle_ua": idle * 1e6,
        "ring_running_us": running * 1e6,
        "count_window": conversion["count_window"],
    }


def add_logic(analog, logic):
    """The whole supply current, the analog part and the routed logic's part at one conversion a millisecond."""
    if not logic.get("iavg_logic_ua", 0) > 0:
        raise MeasureError("no logic current")
    if not 0 < logic.get("iavg_logic_port_nets_ua", 0) < logic["iavg_logic_ua"]:
        raise MeasureError("no current for the nets driven from the logic's ports")
    if abs(logic["logic_count_window"] - analog["count_window"]) > 0.05 * analog["count_window"]:
        raise MeasureError(f"the gate-level run counted {logic['logic_count_window']} in the window against "
                           f"{analog['count_window']} in the whole circuit")
    figures = {"iavg_ua": analog["iavg_analog_ua"] + logic["iavg_logic_ua"]}
    figures.update(analog)
    figures["iavg_logic_ua"] = logic["iavg_logic_ua"]
    figures["iavg_logic_port_nets_ua"] = logic["iavg_logic_port_nets_ua"]
    figures["logic_ring_running_us"] = logic["logic_ring_running_us"]
    return figures


def measure_supply(table):
    folder = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "logic")
    try:
        logic = logic_power.logic_current(folder)
    except (logic_power.PowerError, OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"logic power: {error}") from error
    return add_logic(measure_power(table), logic)


def measure_test_window(table):
    vdd = supply(table)
    time = column(table, "time")
    opened = rising(time, column(table, TEST_GATE), 0.3 * vdd, 0.7 * vdd)
    if len(opened) != 1:
        raise MeasureError(f"{len(opened)} tester windows, expected one")
    dones = [when for when in rising(time, column(table, DONE), 0.3 * vdd, 0.7 * vdd) if when > opened[0]]
    if not dones:
        raise MeasureError("no done after the tester's window")
    ring = ring_edges(table, vdd)
    ring_count = between(ring, opened[0], dones[0])
    count, _ = logic_counts(table, dones[0])
    if count == 0 or ring_count == 0:
        raise MeasureError(f"a zero count in the tester's window: logic {count}, ring {ring_count}")
    return {"count": count, "ring_count": ring_count, "count_error": abs(count - ring_count)}


MODES = {"conv": measure_conversion, "power": measure_supply, "speed": measure_test_window}

# the conv and power decks run at ngspice's trtol of 7, where the ring runs about 1 % slow; the
# ratio, the pulse and the count error hold against finer runs, the raw counts and the period do not
DIAGNOSTIC = {"conv": ("count_sense", "count_window", "ring_sense", "ring_window", "period_ns"),
              "power": ("count_window", "logic_ring_running_us")}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: {argv[0]} {'|'.join(MODES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = MODES[argv[1]](read_table(os.path.join(folder, "whole.dat")))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        text = f"{value:.6g}" if isinstance(value, float) else str(value)
        if name in DIAGNOSTIC.get(argv[1], ()):
            print(f"{name}: {text}", file=sys.stderr)
        else:
            print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
