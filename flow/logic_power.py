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
report_activity_annotation
report_power -digits 6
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
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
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
        handle.write(STA_SCRIPT.format(vcd=shifted, end=END_MARK, **files))
    report = run(["sta", "-no_init", "-no_splash", "-exit", script], os.path.join(folder, "sta.log"), 600)
    os.remove(shifted)
    if "Error" in report:
        raise PowerError("the timer reported an error in the power analysis")
    power = parse_total_power(report)
    return {"iavg_logic_ua": supply_current_ua(power), "logic_ring_running_us": figures["ring_running_us"],
            "logic_count_window": int(figures["count_window"])}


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
