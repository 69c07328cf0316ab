"""The logic's supply current at 1 kS/s, from OpenSTA's power analysis of the routed netlist at tt
with the activity of a gate-level run of one conversion and the idle after it."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "therm", "base")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
MODELS = [os.path.join(KIT, "verilog", "primitives.v"), os.path.join(KIT, "verilog", "sky130_fd_sc_hd.v")]
LIBERTY = os.path.join(KIT, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
BENCH = os.path.join(ROOT, "tests", "logic", "power_tb.sv")
RING = os.path.join(ROOT, "tests", "logic", "ring_model.sv")
COMPARATOR = os.path.join(ROOT, "tests", "logic", "comparator_model.sv")

VDD = 1.8
SAMPLE_PERIOD_US = 1000.0

# OpenSTA gives a net driven from an input port no switching power, so these nets are added from their
# routed capacitance and the toggles of the trace
PORTS = ("clk", "rst_n", "start", "test_mode", "test_gate", "cmp", "qa", "qb", "qc")

# the kit's models switch in zero time; a 0.1 ns clock-to-output on the sequential cells keeps the
# flops from racing down the clock tree, and the combinational cells stay at zero delay (no glitches)
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]

# a clock of the SDC would set the activity of its whole network from its period, the gated one too,
# so the session has only a virtual clock and every pin takes its activity from the trace
END_MARK = "power report complete"

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design therm_digital
read_spef {spef}
create_clock -name sample -period 1000000
read_vcd -scope power_tb/dut {vcd}
puts "annotation begin"
report_activity_annotation -report_unannotated
puts "annotation end"
report_power -digits 6
foreach port {{{ports}}} {{
  puts "net $port"
  report_net -digits 6 $port
}}
puts "{end}"
"""


class PowerError(Exception):
    pass


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError as error:
                raise PowerError(f"unparsed figure: {line!r}") from error
    return figures


def parse_total_power(text):
    """Total power in W from report_power's Total row: internal, switching, leakage and their sum."""
    if END_MARK not in text.splitlines():
        raise PowerError("the timer stopped before the end of its script")
    rows = [line.split() for line in text.splitlines() if line.startswith("Total ")]
    if len(rows) != 1:
        raise PowerError(f"{len(rows)} Total rows in the power report, expected one")
    try:
        internal, switching, leakage, total = (float(field) for field in rows[0][1:5])
    except ValueError as error:
        raise PowerError(f"unparsed Total row: {' '.join(rows[0])}") from error
    if min(internal, switching, leakage) < 0:
        raise PowerError(f"unparsed Total row: {' '.join(rows[0])}")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise PowerError("the Total row's parts do not add up")
    if total <= 0:
        raise PowerError("the logic drew no power")
    return total


def parse_annotation(text):
    """Pins with switching activity from the trace; fails when any pin has none."""
    lines = text.splitlines()
    if lines.count("annotation begin") != 1 or lines.count("annotation end") != 1:
        raise PowerError("the timer printed no activity annotation")
    section = lines[lines.index("annotation begin") + 1:lines.index("annotation end")]
    sources = {}
    unlisted = []
    listing = False
    for line in section:
        fields = line.split()
        if not fields:
            continue
        if line.strip() == "Unannotated pins:":
            listing = True
        elif listing:
            unlisted.append(fields[0])
        elif len(fields) == 2 and fields[1].isdigit():
            sources[fields[0]] = int(fields[1])
        else:
            raise PowerError(f"unparsed annotation line: {line!r}")
    if sources.get("vcd", 0) == 0:
        raise PowerError("no pin took its activity from the trace")
    missing = sources.get("unannotated", 0) + len(unlisted)
    if missing:
        shown = ", ".join(unlisted[:5])
        raise PowerError(f"{max(sources.get('unannotated', 0), len(unlisted))} pins have no activity ({shown})")
    return sources["vcd"]


def parse_net_capacitance(text):
    """Total capacitance in F of each port's net, the larger of its rise and fall values."""
    found = {}
    port = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["net"] and len(fields) == 2:
            port = fields[1]
        elif line.strip().startswith("Total capacitance:") and port is not None:
            try:
                values = [float(value) for value in fields[2].split("-")]
            except (IndexError, ValueError) as error:
                raise PowerError(f"unparsed capacitance of {port}: {line!r}") from error
            if port in found:
                raise PowerError(f"capacitance of {port} printed twice")
            found[port] = max(values) * 1e-12
            port = None
    missing = [name for name in PORTS if name not in found]
    if missing:
        raise PowerError(f"no capacitance for {', '.join(missing)}")
    return found


def count_toggles(trace, scope, names):
    """Transitions between 0 and 1 of the named scalar signals of one scope of a VCD trace, and its span in s."""
    codes = {}
    path = []
    toggles = dict.fromkeys(names, 0)
    last = {}
    span = None
    with open(trace) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "$scope":
                path.append(fields[2])
            elif fields[0] == "$upscope":
                path.pop()
            elif fields[0] == "$var" and path == scope and fields[4] in toggles and fields[2] == "1":
                codes.setdefault(fields[3], []).append(fields[4])
            elif line.startswith("#"):
                span = int(line[1:])
            elif line[0] in "01xz" and line[1:].strip() in codes:
                for name in codes[line[1:].strip()]:
                    if line[0] in "01" and last.get(name) in ("0", "1") and last[name] != line[0]:
                        toggles[name] += 1
                    last[name] = line[0]
    unseen = [name for name in names if name not in last]
    if unseen:
        raise PowerError(f"the trace has no {', '.join(unseen)} in {'.'.join(scope)}")
    if not span:
        raise PowerError("the trace has no time span")
    return toggles, span * 1e-12


def port_net_power(capacitance, toggles, span):
    """Switching power in W of the nets driven from ports: half C V^2 for each toggle."""
    return sum(0.5 * capacitance[name] * VDD ** 2 * toggles[name] / span for name in PORTS)


def shift_trace(source, target):
    """Copy a VCD with its times counted from its first time stamp, so the trace spans the sample period only."""
    first = None
    with open(source) as read, open(target, "w") as write:
        for line in read:
            if line.startswith("#"):
                stamp = int(line[1:])
                if first is None:
                    first = stamp
                line = f"#{stamp - first}\n"
            write.write(line)
    if first is None:
        raise PowerError("the trace has no time stamps")


def run(command, log, timeout):
    done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PowerError(f"{os.path.basename(command[0])} failed (exit {done.returncode}), see {log}")
    return done.stdout


def supply_current_ua(power):
    return power / VDD * 1e6


def logic_current(folder):
    files = {"liberty": LIBERTY, "netlist": os.path.join(RESULTS, "6_final.v"),
             "spef": os.path.join(RESULTS, "6_final.spef")}
    for path in [*files.values(), BENCH, RING, COMPARATOR, *MODELS]:
        if not os.path.isfile(path):
            raise PowerError(f"missing {path}")
    os.makedirs(folder, exist_ok=True)

    simulation = os.path.join(folder, "power_tb.vvp")
    run(["iverilog", "-g2012", *DEFINES, "-s", "power_tb", "-o", simulation, BENCH, RING, COMPARATOR, files["netlist"], *MODELS],
        os.path.join(folder, "iverilog.log"), 600)
    trace = os.path.join(folder, "power.vcd")
    figures = parse_figures(run(["vvp", "-n", simulation, f"+vcd={trace}"], os.path.join(folder, "vvp.log"), 600))
    for name in ("failures", "trace_us", "ring_running_us", "count_window"):
        if name not in figures:
            raise PowerError(f"the gate-level run printed no {name}")
    if figures["failures"] != 0:
        raise PowerError(f"the gate-level conversion failed {figures['failures']:.0f} checks")
    if abs(figures["trace_us"] - SAMPLE_PERIOD_US) > 0.1:
        raise PowerError(f"the trace spans {figures['trace_us']} us, not one sample period")

    shifted = os.path.join(folder, "power_period.vcd")
    shift_trace(trace, shifted)
    os.remove(trace)
    script = os.path.join(folder, "power.tcl")
    with open(script, "w") as handle:
        handle.write(STA_SCRIPT.format(vcd=shifted, end=END_MARK, ports=" ".join(PORTS), **files))
    report = run(["sta", "-no_init", "-no_splash", "-exit", script], os.path.join(folder, "sta.log"), 600)
    toggles, span = count_toggles(shifted, ["power_tb", "dut"], PORTS)
    os.remove(shifted)
    if "Error" in report:
        raise PowerError("the timer reported an error in the power analysis")
    parse_annotation(report)
    cells = parse_total_power(report)
    ports = port_net_power(parse_net_capacitance(report), toggles, span)
    return {"iavg_logic_ua": supply_current_ua(cells + ports), "iavg_logic_port_nets_ua": supply_current_ua(ports),
            "logic_ring_running_us": figures["ring_running_us"], "logic_count_window": int(figures["count_window"])}


def main():
    folder = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "power")), "logic")
    try:
        figures = logic_current(folder)
    except (PowerError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
