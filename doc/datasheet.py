"""Plots of the datasheet, from the model bench and from the last sign-off run of signoff/therm.toml."""

import argparse
import csv
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
SAMPLES = 8
MODEL_OUT = "build/datasheet/model"
MODEL_COMMAND = ["signoff", "sim", "signoff/therm.toml", "model", "--corner", ",".join(CORNERS),
                 "--samples", str(SAMPLES), "--out", MODEL_OUT, "-j", "2"]
MODEL_HEADER = ["corner", "sample", "temp_c", "vdd", "t_pulse_us", "ratio", "error_c"]
SIGNOFF_RUN = "build/signoff/therm"

TRIM_VDD = 1.8
TEMP_LOW, TEMP_HIGH = -20.0, 85.0
VDD_LOW, VDD_HIGH = 1.7, 1.9
ERROR_LIMIT, ERROR_STRETCH = 2.5, 1.0
SUPPLY_LIMIT_UA = 10.0
SPEED_LEAST = 1000
SPEED_RISE = 1.10

# the model's row value and the worst of its own curve are printed to different precisions
ERROR_AGREEMENT_C = 0.01
SPLIT_AGREEMENT = 1e-3

PIXELS = (600, 400)
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def printed_figures(path):
    """Every 'name = number' line of a bench's log."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found:
            figures[found[1]] = number(found[2], f"{path}: {found[1]}")
    return figures


# model bench

def read_model_curves(path, corner, sample):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip() and not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table or table[0] != MODEL_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(MODEL_HEADER)}")
    points = []
    for index, fields in enumerate(table[1:], start=2):
        where = f"{path}, line {index}"
        if len(fields) != len(MODEL_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(MODEL_HEADER)}")
        if fields[0] != corner:
            raise DatasheetError(f"{where}: corner {fields[0]} in the run of {corner}")
        if fields[1] != str(sample):
            raise DatasheetError(f"{where}: sample {fields[1]} in the run of sample {sample}")
        point = {name: number(text, f"{where}, {name}") for name, text in zip(MODEL_HEADER[2:], fields[2:])}
        if point["ratio"] <= 0 or point["t_pulse_us"] <= 0:
            raise DatasheetError(f"{where}: the ratio and the pulse must be positive")
        points.append(point)
    if not points:
        raise DatasheetError(f"{path} has no points")

    temperatures = {point["temp_c"] for point in points}
    supplies = {point["vdd"] for point in points}
    if min(temperatures) > TEMP_LOW or max(temperatures) < TEMP_HIGH:
        raise DatasheetError(f"{path}: {min(temperatures):g} C to {max(temperatures):g} C does not cover {TEMP_LOW:g} C to {TEMP_HIGH:g} C")
    if min(supplies) > VDD_LOW or max(supplies) < VDD_HIGH or not any(math.isclose(vdd, TRIM_VDD) for vdd in supplies):
        raise DatasheetError(f"{path}: the supplies {sorted(supplies)} do not cover {VDD_LOW:g} V, {TRIM_VDD:g} V and {VDD_HIGH:g} V")
    return points


def worst_error(points):
    """The point of largest error magnitude, as (error, temperature, supply)."""
    point = max(points, key=lambda point: abs(point["error_c"]))
    return point["error_c"], point["temp_c"], point["vdd"]


def read_values(path):
    """spec/values.csv of a signoff run, as {row: [(where, value, netlist)]}."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    table = list(csv.reader(line for line in path.read_text(errors="replace").splitlines() if line.strip() and not line.startswith("#")))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    values = {}
    for index, fields in enumerate(table[1:], start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}, line {index}: {len(fields)} fields, expected 5")
        values.setdefault(fields[0], []).append((fields[1], number(fields[2], f"{path}, line {index}"), fields[4]))
    return values


def read_model_runs(spec):
    """The curves of every corner and sample of the model bench, checked against the row values of the same run."""
    values = read_values(spec / "values.csv")
    judged = {where: value for where, value, _ in values.get("temperature_error", [])}
    runs, k2 = {}, {}
    for corner in CORNERS:
        for sample in range(1, SAMPLES + 1):
            folder = spec / "model" / f"{corner}_sample_{sample}"
            points = read_model_curves(folder / "model_curves.csv", corner, sample)
            where = f"{corner} sample {sample}"
            if where not in judged:
                raise DatasheetError(f"{spec / 'values.csv'} has no temperature_error for {where}, so its run failed")
            worst = abs(worst_error(points)[0])
            if abs(worst - judged[where]) > ERROR_AGREEMENT_C:
                raise DatasheetError(f"{folder}: the curve's worst error {worst:.4g} C is not the row's {judged[where]:.4g} C")
            figures = printed_figures(folder / "command.log")
            if "k2" not in figures:
                raise DatasheetError(f"{folder / 'command.log'} prints no k2")
            runs[corner, sample], k2[corner, sample] = points, figures["k2"]
    if len(set(k2.values())) != 1:
        raise DatasheetError(f"the model's k2 differs between runs: {sorted(set(k2.values()))}")
    return runs, k2["tt", 1]


def run_model(root):
    out = root / MODEL_OUT
    shutil.rmtree(out, ignore_errors=True)
    done = subprocess.run(MODEL_COMMAND, cwd=root, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)

    # signoff sim also exits 1 on an unmet row, so a failed run is found from the curves and the row values
    if done.returncode not in (0, 1):
        raise DatasheetError(f"{' '.join(MODEL_COMMAND)} exited with {done.returncode}")
    return out / "spec"


# sign-off run

def check_run_inputs(run, root):
    """The sign-off run must have simulated the files that are in the tree now."""
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make signoff first")
    try:
        report = json.loads(path.read_text())
        inputs, verdict = report["inputs"], report["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if not inputs:
        raise DatasheetError(f"{path} lists no inputs")
    for name, digest in inputs.items():
        file = root / name
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{path}: {name} has changed since that run")
    return verdict


def speed_counts(values):
    counts = {}
    for corner in CORNERS:
        found = values.get(f"speed_{corner}", [])
        if len(found) != 1:
            raise DatasheetError(f"speed_{corner} has {len(found)} values, expected one")
        counts[corner] = found[0][1]
    return counts


def supply_split(figures, values):
    """The average supply current in parts, as [(part, uA)], from the power bench's printed figures."""
    for name in ("iavg_ua", "iavg_analog_ua", "iavg_logic_ua"):
        if name not in figures:
            raise DatasheetError(f"the power bench printed no {name}")
    judged = values.get("supply_current", [])
    if len(judged) != 1:
        raise DatasheetError(f"supply_current has {len(judged)} values, expected one")
    total, analog, logic = figures["iavg_ua"], figures["iavg_analog_ua"], figures["iavg_logic_ua"]
    if not math.isclose(total, judged[0][1], rel_tol=SPLIT_AGREEMENT):
        raise DatasheetError(f"the power bench's iavg_ua {total:g} uA is not the row's {judged[0][1]:g} uA")
    if analog <= 0 or logic < 0 or not math.isclose(analog + logic, total, rel_tol=SPLIT_AGREEMENT):
        raise DatasheetError(f"{analog:g} uA analog and {logic:g} uA logic do not add up to {total:g} uA")

    parts = []
    for name, part in (("iavg_interface_ua", "interface cells"), ("iavg_ring_ua", "ring")):
        if name in figures:
            if not 0 <= figures[name] <= analog:
                raise DatasheetError(f"{name} {figures[name]:g} uA lies outside the analog part's {analog:g} uA")
            parts.append((part, figures[name]))
    rest = analog - sum(current for _, current in parts)
    if rest < 0:
        raise DatasheetError(f"the interface cells and the ring draw more than the analog part's {analog:g} uA")
    together = ["analog blocks", *(part for part in ("interface cells", "ring") if part not in dict(parts))]
    label = ", ".join(together[:-1]) + " and " + together[-1] if len(together) > 1 else together[0]
    return [(label, rest), *parts, ("logic", logic)]


def commit(root):
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise DatasheetError(f"git cannot name the tree's commit: {done.stderr.strip()}")
    return done.stdout.strip()


# plots

def figure(title, source):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    dots = 100
    drawing, axes = pyplot.subplots(figsize=(PIXELS[0] / dots, PIXELS[1] / dots), dpi=dots)
    axes.set_title(title, fontsize=10)
    axes.tick_params(labelsize=8)
    axes.grid(True, linewidth=0.3)
    drawing.text(0.01, 0.01, f"generated by doc/datasheet.py from {source}", fontsize=6, color="0.35")
    drawing.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.17)
    return drawing, axes


def save(drawing, path):
    from matplotlib import pyplot

    drawing.savefig(path, dpi=100)
    pyplot.close(drawing)


def plot_ratio(runs, source, path):
    drawing, axes = figure(f"Count ratio at {TRIM_VDD:g} V, {SAMPLES} mismatch samples a corner (model)", source)
    for corner in CORNERS:
        for sample in range(1, SAMPLES + 1):
            points = sorted((point["temp_c"], point["ratio"]) for point in runs[corner, sample] if math.isclose(point["vdd"], TRIM_VDD))
            axes.plot(*zip(*points), color=COLOURS[corner], linewidth=0.7, label=corner if sample == 1 else None)
    axes.set_xlabel("temperature (C)", fontsize=8)
    axes.set_ylabel("count_sense / count_window", fontsize=8)
    axes.legend(fontsize=8)
    save(drawing, path)


def plot_error(runs, k2, source, path):
    drawing, axes = figure(f"Error after trim and correction, {VDD_LOW:g} V to {VDD_HIGH:g} V (model, k2 = {k2:.4g})", source)
    for corner in CORNERS:
        points = [point for sample in range(1, SAMPLES + 1) for point in runs[corner, sample]]
        worst = max(abs(worst_error(runs[corner, sample])[0]) for sample in range(1, SAMPLES + 1))
        axes.scatter([point["temp_c"] for point in points], [point["error_c"] for point in points], s=4,
                     color=COLOURS[corner], label=f"{corner}, worst {worst:.2f} C")
    for limit, style in ((ERROR_LIMIT, "-"), (ERROR_STRETCH, ":")):
        for sign in (1, -1):
            axes.axhline(sign * limit, color="0.3", linestyle=style, linewidth=0.8)
    axes.set_xlabel("temperature (C)", fontsize=8)
    axes.set_ylabel("error (C)", fontsize=8)
    axes.legend(fontsize=8)
    save(drawing, path)


def plot_supply(parts, source, path):
    drawing, axes = figure("Average supply current at 1 kS/s, tt (power bench)", source)
    labels = [textwrap.fill(part, 18) for part, _ in parts]
    currents = [current for _, current in parts]
    bars = axes.barh(labels, currents, color="tab:gray")
    axes.bar_label(bars, labels=[f"{current:.3g} uA" for current in currents], fontsize=8, padding=3)
    axes.set_xlabel(f"current (uA), {sum(currents):.3g} uA in all, at most {SUPPLY_LIMIT_UA:g} uA", fontsize=8)
    axes.set_xlim(0, max(currents) * 1.3)
    axes.invert_yaxis()
    drawing.subplots_adjust(left=0.25)
    save(drawing, path)


def plot_speed(counts, source, path):
    drawing, axes = figure("Test-mode count in a 4 us window, 27 C, 1.8 V (extracted core, speed bench)", source)
    order = ("ss", "tt", "ff")
    bars = axes.bar(order, [counts[corner] for corner in order], color=[COLOURS[corner] for corner in order])
    axes.bar_label(bars, labels=[f"{counts[corner]:.0f}" for corner in order], fontsize=8)
    axes.axhline(SPEED_LEAST, color="0.3", linewidth=0.8)
    rises = f"rise {counts['tt'] / counts['ss']:.4f} ss to tt, {counts['ff'] / counts['tt']:.4f} tt to ff (at least {SPEED_RISE:.2f})"
    axes.set_xlabel(f"process corner; {rises}", fontsize=8)
    axes.set_ylabel("count_sense", fontsize=8)
    save(drawing, path)


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py")
    parser.add_argument("--out", default="doc", help="folder for the plots")
    parser.add_argument("--model-spec", help="read the model bench's runs from this spec folder in place of running it")
    args = parser.parse_args(argv)
    root, out = ROOT, ROOT / args.out
    try:
        tree = commit(root)
        run = root / SIGNOFF_RUN
        verdict = check_run_inputs(run, root)
        values = read_values(run / "spec" / "values.csv")
        counts = speed_counts(values)
        parts = supply_split(printed_figures(run / "spec" / "power" / "tt" / "post.log"), values)
        spec = Path(args.model_spec) if args.model_spec else run_model(root)
        runs, k2 = read_model_runs(spec)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    signed = f"make signoff on {tree} (SIGNOFF {verdict})"
    model = f"the model runs in {args.model_spec}" if args.model_spec else f"signoff sim {' '.join(MODEL_COMMAND[2:8])} on {tree}"
    plot_ratio(runs, model, out / "ratio.png")
    plot_error(runs, k2, model, out / "error.png")
    plot_supply(parts, signed, out / "supply.png")
    plot_speed(counts, signed, out / "speed.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
