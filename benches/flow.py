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

# Liberty and ring period of each corner: qc at the shortest period of the extracted core at ss, and at
# the 2.0 ns floor at ff, whose cold view holds the quickest flops for the hold check
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", 4.554),
    "fast": ("sky130_fd_sc_hd__ff_100C_1v95.lib", 2.0),
    "fast_cold": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", 2.0),
}

END_MARK = "timing report complete"

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design therm_digital
read_spef {spef}
set ::clock_tree_built 1
set ::qc_period {period}
read_sdc {sdc}
report_checks -path_delay max -group_path_count 1 -fields {{slew cap}} -digits 3
report_checks -path_delay min -group_path_count 1 -fields {{slew cap}} -digits 3
foreach kind {{max min}} {{
  foreach path [find_timing_paths -path_delay $kind -group_path_count 1] {{
    puts "slack $kind [get_property $path slack] [get_full_name [get_property $path endpoint]]"
  }}
}}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "count slew [sta::max_slew_violation_count]"
puts "count capacitance [sta::max_capacitance_violation_count]"
puts "count fanout [sta::max_fanout_violation_count]"
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical *] {{
  if {{[get_property $pin direction] == "output" && [catch {{get_full_name [get_nets -of_objects $pin]}}]}} {{
    puts "floating [get_full_name $pin]"
  }}
}}
puts "setup check begin"
check_setup -verbose
puts "setup check end"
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


def parse_checks(text):
    """Design-rule violations, unannotated drivers and unconstrained items from one corner's timer output."""
    counts = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if fields[:1] == ["count"]:
            if len(fields) != 3 or not fields[2].isdigit():
                raise FlowError(f"line {number}: unparsed count: {line!r}")
            counts[fields[1]] = int(fields[2])
    for kind in ("slew", "capacitance", "fanout"):
        if kind not in counts:
            raise FlowError(f"no {kind} violation count")

    # an output left open, such as the unused half of a tie cell, has no net to annotate
    lines = text.splitlines()
    floating = {line.split()[1] for line in lines if line.startswith("floating ") and len(line.split()) == 2}
    heads = [number for number, line in enumerate(lines) if line.startswith("Found ") and "unannotated drivers" in line]
    if len(heads) != 2:
        raise FlowError(f"{len(heads)} lines of the parasitic annotation report, expected two")
    counts["unannotated"] = 0
    for head in heads:
        fields = lines[head].split()
        if not fields[1].isdigit():
            raise FlowError(f"unparsed annotation line: {lines[head]!r}")
        listed = []
        for line in lines[head + 1:]:
            if not line.startswith(" "):
                break
            listed.append(line.strip())
        if len(listed) != int(fields[1]):
            raise FlowError(f"{lines[head]!r} lists {len(listed)} drivers")
        counts["unannotated"] += len([pin for pin in listed if pin not in floating])

    lines = text.splitlines()
    if lines.count("setup check begin") != 1 or lines.count("setup check end") != 1:
        raise FlowError("the timer printed no setup check")
    section = lines[lines.index("setup check begin") + 1:lines.index("setup check end")]
    counts["unconstrained"] = 0
    for line in section:
        if line.startswith("Warning: There"):
            fields = line.split()
            if len(fields) < 4 or not fields[3].isdigit():
                raise FlowError(f"unparsed setup check: {line!r}")
            counts["unconstrained"] += int(fields[3])
    return counts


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


def corner_timing(corner):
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
    return parse_slacks(run.stdout), parse_checks(run.stdout)


def figures_of(timing):
    """The rows' figures from each corner's slacks and checks: setup and hold at slow and fast, the fast
    hold the worse of the hot and cold views, and every violation summed over the corners."""
    figures = {}
    for corner, ((setup, hold), _) in timing.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["hold_slack_fast_ns"] = min(figures["hold_slack_fast_ns"], figures.pop("hold_slack_fast_cold_ns"))
    figures["setup_slack_fast_cold_ns"] = figures.pop("setup_slack_fast_cold_ns")
    for kind in ("slew", "capacitance", "fanout", "unannotated", "unconstrained"):
        figures[f"{kind}_violations"] = sum(checks[kind] for _, checks in timing.values())
    return figures


# violations that fail the bench once its figures are printed
BLOCKING = ("slew_violations", "capacitance_violations", "unannotated_violations", "unconstrained_violations")


def main():
    try:
        cpu, wall = flow_run_time()
        figures = figures_of({corner: corner_timing(corner) for corner in CORNERS})
        figures["drc_violations"] = route_violations()
    except (FlowError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"flow: {cpu:.0f} CPU s, {wall:.0f} s wall", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    failed = [name for name in BLOCKING if figures[name] != 0]
    if failed:
        print(f"error: {', '.join(failed)} not zero, see {os.path.relpath(os.path.join(WORK, 'sta'), ROOT)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
