"""Slack of the routed logic at the slow and fast corners, and the violations left after routing."""

import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
RESULTS = os.path.join(WORK, "results", "sky130hd", "therm", "base")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "therm", "base")
LOGS = os.path.join(WORK, "logs", "sky130hd", "therm", "base")
SDC = os.path.join(ROOT, "flow", "therm.sdc")
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")

# Liberty and ring period of each corner; the ring's slow period is the ss figure of the extracted core
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", 4.607),
    "fast": ("sky130_fd_sc_hd__ff_100C_1v95.lib", 2.0),
}

END_MARK = "timing report complete"

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design therm_digital
read_spef {spef}
set ::qc_period {period}
read_sdc {sdc}
set_propagated_clock [all_clocks]
report_checks -path_delay max -group_path_count 1 -fields {{slew cap}} -digits 3
report_checks -path_delay min -group_path_count 1 -fields {{slew cap}} -digits 3
foreach kind {{max min}} {{
  foreach path [find_timing_paths -path_delay $kind -group_path_count 1] {{
    puts "slack $kind [get_property $path slack] [get_full_name [get_property $path endpoint]]"
  }}
}}
puts "{end}"
"""


class FlowError(Exception):
    pass


def parse_slacks(text):
    """Worst setup and hold slack, in ns, from the 'slack max|min VALUE ENDPOINT' lines of the timer."""
    worst = {"max": None, "min": None}
    complete = False
    for number, line in enumerate(text.splitlines(), start=1):
        if line.strip() == END_MARK:
            complete = True
            continue
        if not line.startswith("slack "):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in worst:
            raise FlowError(f"line {number}: unparsed slack line: {line!r}")
        try:
            slack = float(fields[2])
        except ValueError as error:
            raise FlowError(f"line {number}: unparsed slack: {line!r}") from error
        if slack != slack or abs(slack) > 1e6:
            raise FlowError(f"line {number}: slack out of range: {line!r}")
        if worst[fields[1]] is None or slack < worst[fields[1]]:
            worst[fields[1]] = slack
    if not complete:
        raise FlowError("the timer stopped before the end of its script")
    for kind, slack in worst.items():
        if slack is None:
            raise FlowError(f"no {'setup' if kind == 'max' else 'hold'} path was timed")
    return worst["max"], worst["min"]


def count_route_violations(text):
    """Violations in the detailed router's report, each a 'violation type' line, its srcs and its bbox."""
    sequence = ("violation type:", "srcs:", "bbox")
    count = 0
    step = 0
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if not stripped.startswith(sequence[step]):
            raise FlowError(f"line {number}: unparsed line in the routing report: {line!r}")
        count += step == 0
        step = (step + 1) % len(sequence)
    if step != 0:
        raise FlowError("the routing report ends inside a violation")
    return count


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {os.path.relpath(path, ROOT)}: {error}") from error


def flow_run_time():
    fields = {}
    for line in read(os.path.join(WORK, "run_time.txt")).splitlines():
        name, _, value = line.partition("=")
        fields[name.strip()] = value.strip()
    if fields.get("status") != "0":
        raise FlowError("the flow did not finish")
    return float(fields["cpu_s"]), float(fields["wall_s"])


def route_violations():
    count = count_route_violations(read(os.path.join(REPORTS, "5_route_drc.rpt")))
    metrics = json.loads(read(os.path.join(LOGS, "5_2_route.json")))
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("the router's metrics give no violation count")
    if int(metrics["detailedroute__route__drc_errors"]) != count:
        raise FlowError(f"the routing report lists {count} violations, the router's metrics "
                        f"{metrics['detailedroute__route__drc_errors']}")
    return count


def corner_slacks(corner):
    library, period = CORNERS[corner]
    files = {"liberty": os.path.join(LIBERTY, library), "netlist": os.path.join(RESULTS, "6_final.v"),
             "spef": os.path.join(RESULTS, "6_final.spef"), "sdc": SDC}
    for path in files.values():
        if not os.path.isfile(path):
            raise FlowError(f"missing {path}")
    folder = os.path.join(WORK, "sta")
    os.makedirs(folder, exist_ok=True)
    script = os.path.join(folder, f"{corner}.tcl")
    with open(script, "w") as handle:
        handle.write(STA_SCRIPT.format(period=period, end=END_MARK, **files))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script],
                         capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, f"{corner}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"the timer failed at the {corner} corner (exit {run.returncode})")
    if "Error" in run.stdout or "Error" in run.stderr:
        raise FlowError(f"the timer reported an error at the {corner} corner")
    return parse_slacks(run.stdout)


def main():
    try:
        cpu, wall = flow_run_time()
        figures = {}
        for corner in CORNERS:
            setup, hold = corner_slacks(corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        figures["drc_violations"] = route_violations()
    except (FlowError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"flow: {cpu:.0f} CPU s, {wall:.0f} s wall", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
