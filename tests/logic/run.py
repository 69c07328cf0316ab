"""Runs the logic bench on the RTL and on the routed netlist, and prints the failures of both."""

import re
import subprocess
import sys

FIGURES = ("failures", "unknown_outputs")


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


def main(argv):
    runs = dict(zip(("rtl", "gates"), argv[1:]))
    if len(runs) != 2 or len(argv) != 3:
        print(f"usage: {argv[0]} RTL.vvp GATES.vvp", file=sys.stderr)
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
        except ValueError as error:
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
