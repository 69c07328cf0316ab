"""Runs the logic bench on the RTL and on the routed netlist, and the behavioural view's bench, and
prints the failures of all three."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import therm_model as tm  # noqa: E402
from model import view_pulse  # noqa: E402

FIGURES = ("failures", "unknown_outputs")
RUNS = ("rtl", "gates", "view")
READING = re.compile(r"reading (-?\d+(?:\.\d+)?) (\d+) (\d+)")


def figures_of(name, output):
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                raise ValueError(f"{name}: {match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise ValueError(f"{name}: no {', '.join(missing)}")
    return found


def readings_of(output):
    """Set temperature and both counts of every conversion of the view's bench."""
    readings = []
    declared = None
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("reading "):
            match = READING.fullmatch(line)
            if not match:
                raise ValueError(f"view: garbled line {line!r}")
            readings.append((float(match.group(1)), int(match.group(2)), int(match.group(3))))
        match = re.fullmatch(r"readings = (\d+)", line)
        if match:
            if declared is not None:
                raise ValueError("view: readings printed twice")
            declared = int(match.group(1))
    if declared is None:
        raise ValueError("view: no readings count")
    if not readings or len(readings) != declared:
        raise ValueError(f"view: {len(readings)} readings against {declared} declared")
    return readings


def read_back(temperature, count_sense, count_window):
    """Temperature that the typical part's trim reads, and the most that quantization can move it.

    A count can be off by one in each gate, so the allowance is the change of the reading for one
    count of count_sense plus that for one count of count_window.
    """
    trim = view_pulse.typical_trim()

    def reading(sense, window):
        return tm.read_temperature(sense, window, trim.ratio_cold, trim.ratio_hot, trim.k2)

    read = reading(count_sense, count_window)
    allowance = abs(reading(count_sense + 1, count_window) - read) + abs(reading(count_sense, count_window + 1) - read)
    return read, allowance, abs(read - temperature) <= allowance


def reading_misses(readings):
    misses = 0
    for temperature, count_sense, count_window in readings:
        read, allowance, within = read_back(temperature, count_sense, count_window)
        verdict = "pass" if within else "miss"
        print(f"view: {temperature:g} C read back as {read:.3f} C from {count_sense} / {count_window}, "
              f"allowance {allowance:.3f} C, {verdict}", file=sys.stderr)
        misses += not within
    return misses


def main(argv):
    runs = dict(zip(RUNS, argv[1:]))
    if len(runs) != len(RUNS) or len(argv) != len(RUNS) + 1:
        print(f"usage: {argv[0]} RTL.vvp GATES.vvp VIEW.vvp", file=sys.stderr)
        return 2
    total = dict.fromkeys(FIGURES, 0)
    for name, simulation in runs.items():
        run = subprocess.run(["vvp", "-n", simulation], capture_output=True, text=True, timeout=1200)
        for line in run.stdout.splitlines():
            if not re.fullmatch(r"(\w+) = (-?\d+)", line.strip()):
                print(f"{name}: {line}", file=sys.stderr)
        try:
            if run.returncode != 0:
                raise ValueError(f"{name}: vvp exit {run.returncode}")
            found = figures_of(name, run.stdout)
            if name == "view":
                found["failures"] += reading_misses(readings_of(run.stdout))
        except (ValueError, tm.ModelError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for figure, value in found.items():
            print(f"{figure}_{name} = {value}", file=sys.stderr)
            total[figure] += value
    for figure, value in total.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
