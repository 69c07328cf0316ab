import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import ngspice_batch

# frequency grid of every .ac run, and the index of 100 Hz in it
POINTS_PER_DECADE = 10
FREQUENCY_START = 10.0
FREQUENCY_STOP = 10e9
PROBE_INDEX = 10

# ramp steps in volts, chosen by the clamp current left as a share of its starting value
STEP_COARSE = 0.05
STEP_MID = 0.004
STEP_FINE = 0.001
SHARE_MID = 0.8
SHARE_FINE = 0.3
SHARE_END = 0.1
MAX_POINTS = 120

# the comparator's feedback loops, each broken at the gate of its last device: output node, input node
CMP_LOOPS = {"clamp": ("gain_out", "clamp_gate")}
LOOPS = ("ref",) + tuple(CMP_LOOPS)
RUNS = ("voltage", "current")

# small-signal steps of the opened loops, in volts at the loop's input
REF_STEP = 1e-3
CMP_SWING = 5e-3
STEP_AT = 5e-6
STEP_RISE = 10e-9
STEP_STOP = 100e-6
STEP_TIME = 50e-9
SETTLED_SHARE = 0.8
SETTLE_TOLERANCE = 0.03

# current step into i_load during a real ramp
RUN_AT = 0.2e-6
RAMP_STOP = 8e-6
LOAD_TMAX = 2e-9
LOAD_RISE = 2e-9
LOAD_STEP = 20e-9
LOAD_WINDOW = 1.5e-6
LOAD_BEFORE_TRIP = 0.1e-6
LOAD_EARLIEST = 0.2e-6
LOAD_LEAST_WINDOW = 0.3e-6


# lines of an ngspice log that mean the run did not do its job
FAILURES = ("fatal", "no such vector", "singular matrix", "timestep too small")


class StabilityError(Exception):
    pass


def subckt(text, name):
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            if words[0].startswith("+"):
                raise StabilityError(f"subckt {name}: continuation lines are not handled")
            lines.append(words)
            if words[0].lower() == ".ends":
                return lines
    raise StabilityError(f"no complete subckt {name} in the netlist")


def is_mosfet(words):
    return words[0][0].lower() in "xm" and len(words) > 5 and "fet" in words[5]


def rewire(lines, terminal, node, new_node, keep=(), only=None):
    """Moves one terminal (0 drain, 1 gate, 2 source) of the MOSFETs on node to new_node."""
    names = {words[0] for words in lines}
    for name in keep:
        if name not in names:
            raise StabilityError(f"device {name} to keep on {node} is not in the netlist")
    moved = 0
    result = []
    for words in lines:
        words = list(words)
        if is_mosfet(words) and words[0] not in keep and words[1 + terminal] == node:
            if only is None or only(words):
                words[1 + terminal] = new_node
                moved += 1
        result.append(words)
    if moved == 0:
        raise StabilityError(f"no device terminal on {node} to move to {new_node}")
    return result


def loop_copy(lines, name, ports):
    header = lines[0]
    body = lines[1:-1]
    return "\n".join([" ".join([".subckt", name] + header[2:] + list(ports))]
                     + [" ".join(words) for words in body] + [f".ends {name}"])


def ptat_ref_loop(text):
    lines = subckt(text, "ptat_ref")
    lines = rewire(lines, 1, "vgp", "vgp_mirror", keep=("xmp2a", "xmp2b"))
    return loop_copy(lines, "ptat_ref_loop", ["vgp", "vgp_mirror"])


def cmp_loop(text):
    lines = subckt(text, "cmp")
    if not CMP_LOOPS:
        raise StabilityError("no comparator loop to break")
    ports = []
    for output, loop_input in CMP_LOOPS.values():
        lines = rewire(lines, 1, output, loop_input)
        ports += [output, loop_input]
    lines = rewire(lines, 0, "sense_drain", "sense_channel", only=lambda words: words[2] == "v_ramp")
    lines = rewire(lines, 0, "vss", "clamp_drain", only=lambda words: words[2] == "clamp_gate")
    return loop_copy(lines, "cmp_loop", ports + ["sense_drain", "sense_channel", "clamp_drain"])


def tian(voltage_run, current_run):
    """Loop gain of a negative-feedback loop from Tian's two injections.

    Each run holds columns v(x), v(y) and i(vbreak), where the break source runs from the
    loop's input y to its output x and the current source injects into x.
    """
    vx, vy, _ = voltage_run
    _, _, ibreak = current_run
    voltage_ratio = -vx / vy
    current_ratio = (1 + ibreak) / -ibreak
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Least margin in degrees over the unity-gain crossings; 180 where there is none."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    margins = []
    for index in range(len(frequency) - 1):
        above = magnitude[index] >= 1.0
        if above != (magnitude[index + 1] >= 1.0):
            low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
            share = (0.0 - low) / (high - low)
            crossing = phase[index] + share * (phase[index + 1] - phase[index])
            margins.append(180.0 + crossing)
    if magnitude[0] >= 1.0 and not margins:
        raise StabilityError("loop gain never falls below 1 in the frequency range")
    return min(margins) if margins else 180.0


def read_blocks(path, columns, count):
    """wrdata output of repeated .ac runs: frequency, then real and imaginary parts."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise StabilityError(f"cannot read {path}: {error}") from error
    width = 1 + 2 * columns
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise StabilityError(f"{path}: unparsed row: {error}") from error
    if data.ndim != 2 or data.shape[1] != width:
        raise StabilityError(f"{path}: expected {width} columns")
    if data.shape[0] != count * frequency_count():
        raise StabilityError(f"{path}: {data.shape[0]} rows, expected {count} runs of {frequency_count()}")
    if not np.all(np.isfinite(data)):
        raise StabilityError(f"{path}: value that is not finite")
    blocks = data.reshape(count, frequency_count(), width)
    frequency = blocks[0, :, 0]
    if not np.allclose(blocks[:, :, 0], frequency):
        raise StabilityError(f"{path}: runs on different frequency grids")
    values = blocks[:, :, 1::2] + 1j * blocks[:, :, 2::2]
    return frequency, values


def frequency_count():
    decades = math.log10(FREQUENCY_STOP / FREQUENCY_START)
    return int(round(decades * POINTS_PER_DECADE)) + 1


POINT_FIELDS = ("index", "v_ramp", "i_overlap", "i_overlap_next", "i_clamp", "i_ramp", "v_decide",
                "v_load", "c_node", "c_dg", "v_sense_drain", "v_gain_out", "v_vgp")


def read_points(log):
    points = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == "point":
            if len(words) != 1 + len(POINT_FIELDS):
                raise StabilityError(f"garbled point line: {line}")
            try:
                points.append(dict(zip(POINT_FIELDS, map(float, words[1:]))))
            except ValueError as error:
                raise StabilityError(f"garbled point line: {line}") from error
    if not points:
        raise StabilityError("the sweep printed no operating point")
    for number, point in enumerate(points):
        if point["index"] != number:
            raise StabilityError(f"operating point {number} is missing")
    return points


def ramp_range(points):
    """Points from reset to the last one where the clamp still carries SHARE_END of its start."""
    start = points[0]["i_clamp"]
    if not start > 0:
        raise StabilityError(f"the clamp carries no current at reset ({start:g} A)")
    inside = []
    for point in points:
        if point["i_clamp"] < SHARE_END * start:
            return inside
        if point["v_decide"] > point["v_load"]:
            raise StabilityError(f"the comparator latched at v_ramp = {point['v_ramp']:g} V")
        inside.append(point)
    raise StabilityError("the sweep ended before the clamp current fell to its end share")


def loop_gains(directory, count):
    gains = {}
    for loop in LOOPS:
        runs = []
        for run in RUNS:
            frequency, values = read_blocks(Path(directory) / f"{loop}_{run}.txt", 3, count)
            runs.append(values)
        gains[loop] = np.array([tian(runs[0][k].T, runs[1][k].T) for k in range(count)])
    return frequency, gains


# node and gate-drain capacitance of v_ramp at the probe frequency, for the overlap current
OVERLAP_PROBE = f"""  alter @iprobe[acmag] = 1
  ac dec {POINTS_PER_DECADE} {FREQUENCY_START} {FREQUENCY_STOP}
  let w = 2 * pi * real(frequency[{PROBE_INDEX}])
  let const.cnode = imag(1 / v(v_ramp)[{PROBE_INDEX}]) / w
  let const.cdg = -imag(i(vsense)[{PROBE_INDEX}] / v(v_ramp)[{PROBE_INDEX}]) / w
  alter @iprobe[acmag] = 0
"""


def sweep_deck(header, netlist, loops, nodeset):
    control = f"""
.control
set num_threads=1
set appendwrite
set wr_singlescale
let v = 0
let iov = 0
let start = 0
let dv = {STEP_COARSE}
let k = 0
let done = 0
let pass = 0
let iramp = 0
let cnode = 0
let cdg = 0
let iclamp = 0
let vdecide = 0
let vload = 0
let vsd = 0
let vgo = 0
let vgp = 0
let iovnext = 0

while const.pass < 2
  alter @vset[dc] = 0
  alter @iov[dc] = $&const.iov
  op
  let const.iramp = i(vramp_meas)
{OVERLAP_PROBE}  let const.iov = const.cdg * const.iramp / const.cnode
  destroy all
  let const.pass = const.pass + 1
end

while const.done < 1
  alter @vset[dc] = $&const.v
  alter @iov[dc] = $&const.iov
  op
  let const.iclamp = i(vclamp)
  let const.iramp = i(vramp_meas)
  let const.vdecide = v(xdut.decide)
  let const.vload = v(i_load)
  let const.vsd = v(sense_drain)
  let const.vgo = v(gain_out)
  let const.vgp = v(vgp)
{OVERLAP_PROBE}  let const.iovnext = const.cdg * const.iramp / const.cnode
  echo point $&const.k $&const.v $&const.iov $&const.iovnext $&const.iclamp $&const.iramp $&const.vdecide $&const.vload $&const.cnode $&const.cdg $&const.vsd $&const.vgo $&const.vgp
"""
    for loop, (source, current) in loops.items():
        for run, (first, second) in zip(RUNS, ((source, current), (current, source))):
            x, y = LOOP_NODES[loop]
            control += f"""  alter @{first}[acmag] = 1
  ac dec {POINTS_PER_DECADE} {FREQUENCY_START} {FREQUENCY_STOP}
  wrdata {loop}_{run}.txt v({x}) v({y}) i({source})
  alter @{first}[acmag] = 0
"""
    control += f"""  if const.k = 0
    let const.start = const.iclamp
  end
  let share = const.iclamp / const.start
  if share < {SHARE_END}
    let const.done = 1
  end
  let const.dv = {STEP_COARSE}
  if share < {SHARE_MID}
    let const.dv = {STEP_MID}
  end
  if share < {SHARE_FINE}
    let const.dv = {STEP_FINE}
  end
  let const.iov = const.iovnext
  let const.v = const.v + const.dv
  let const.k = const.k + 1
  if const.k > {MAX_POINTS - 1}
    let const.done = 1
  end
  destroy all
end
.endc
.end
"""
    return f"""stability loops at operating points along the ramp
{circuit(header, netlist, f"vrun run_src 0 {{vdd}}")}
{nodeset}
{control}"""


def subckt_nodes(lines):
    """Internal nodes of a subckt, from its device lines."""
    ports = set(lines[0][2:])
    nodes = set()
    for words in lines[1:-1]:
        kind = words[0][0].lower()
        if kind == "x":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
        elif kind in "crlvi":
            terminals = words[1:3]
        else:
            raise StabilityError(f"device {words[0]} of an unknown kind")
        nodes.update(terminals)
    return sorted(nodes - ports - {"0"})


def tian_breaks():
    """A voltage source from each loop's input to its output, and a current source into the output."""
    lines = []
    for loop, (x, y) in LOOP_NODES.items():
        source, current = LOOP_SOURCES[loop]
        lines += [f"{source} {y} {x} dc 0 ac 0", f"{current} 0 {x} dc 0 ac 0"]
    return "\n".join(lines)

# the inductor sets the ramp's level and leaves the node floating at every analysed frequency
RAMP_FLOATING = "lset ramp_set v_ramp 1e9"
RAMP_HELD = "rset ramp_set v_ramp 1"


def circuit(header, netlist, run_source, breaks=None, ramp_hold=RAMP_FLOATING, v_ramp=0.0,
            overlap=0.0):
    text = Path(netlist).read_text()
    if breaks is None:
        breaks = tian_breaks()
    loop_ports = " ".join(node for pair in CMP_LOOPS.values() for node in pair)
    return f"""
.include {header}
.include {netlist}
{ptat_ref_loop(text)}
{cmp_loop(text)}

vsupply supply 0 {{vdd}}
rsupply supply vdd 1
vground vss 0 0

xref vdd vss i_ramp i_thr i_load i_cmp vgp vgp_mirror ptat_ref_loop

vramp_meas i_ramp v_ramp 0
xramp v_ramp reset vss ramp
vset ramp_set 0 dc {v_ramp:.6g}
{ramp_hold}
iprobe 0 v_ramp dc 0 ac 0

{run_source}
xrun run_src vss vss vdd vdd run sky130_fd_sc_hd__buf_2
xreset run_src vss vss vdd vdd reset sky130_fd_sc_hd__inv_1

xdut vdd vss v_ramp i_thr i_load i_cmp run out {loop_ports} sense_drain sense_channel clamp_drain cmp_loop
vsense sense_drain sense_channel 0
vclamp clamp_drain vss 0
iov 0 sense_drain dc {overlap:.6g}

{breaks}

xout out vss vss vdd vdd out_buf sky130_fd_sc_hd__buf_2
cload out vss 5f

cw_v_ramp v_ramp vss 4f
cw_i_thr i_thr vss 3f
cw_i_load i_load vss 3f
cw_i_cmp i_cmp vss 3f
cw_reset reset vss 3f
cw_run run vss 6f
"""


def step_breaks(checked, size):
    """The checked loop opened by an inductor, its input stepped through a capacitor; the others closed."""
    lines = []
    for loop, (x, y) in LOOP_NODES.items():
        if loop == checked:
            lines += [f"lbreak {y} {x} 1e9",
                      f"cstep {y} step_drive 1",
                      f"vstep step_drive 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + STEP_RISE:g} {size:.6g})"]
        else:
            lines.append(f"v{loop}_break {y} {x} dc 0")
    return "\n".join(lines)


def step_deck(header, netlist, nodeset, loop, size, v_ramp, overlap, step):
    x, _ = LOOP_NODES[loop]
    return f"""small-signal step of the {loop} loop, opened at its input
{circuit(header, netlist, "vrun run_src 0 {vdd}", step_breaks(loop, size), RAMP_HELD, v_ramp, overlap)}
{nodeset}
* gear integration, because trapezoidal integration rings on the break's inductor and capacitor
.option method=gear
.control
set num_threads=1
set wr_singlescale
option reltol=1e-6 vntol=1e-9
save v({x})
tran {step:g} {STEP_STOP:g}
wrdata step_{loop}.txt v({x})
.endc
.end
"""


def load_step_deck(header, netlist, nodeset, size, step_time, name):
    closed = "\n".join(f"v{loop}_break {y} {x} dc 0" for loop, (x, y) in LOOP_NODES.items())
    return f"""current step at i_load during a real ramp
{circuit(header, netlist, f"vrun run_src 0 pwl(0 0 {RUN_AT:g} 0 {RUN_AT + 0.2e-9:g} {{vdd}})", closed, "")}
iload_step 0 i_load pwl(0 0 {step_time:.6g} 0 {step_time + LOAD_RISE:.6g} {size:.6g})
{nodeset}
.control
set num_threads=1
set wr_singlescale
option reltol=1e-5
save v(i_load) v(sense_drain) v(out) v(v_ramp)
tran 1n {RAMP_STOP:g} 0 {LOAD_TMAX:g}
wrdata {name}.txt v(i_load) v(sense_drain) v(out) v(v_ramp)
.endc
.end
"""


def read_table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StabilityError(f"cannot read {path}: {error}") from error
    if data.shape[1] != columns + 1 or data.shape[0] < 10:
        raise StabilityError(f"{path}: expected {columns + 1} columns and a waveform")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise StabilityError(f"{path}: time does not increase")
    return data


def ring_ratio(time, change):
    """Largest swing against the first peak after it, as a share of that peak, about a straight baseline."""
    baseline = np.polyval(np.polyfit(time[len(time) // 2:], change[len(time) // 2:], 1), time)
    swing = change - baseline
    first = int(np.argmax(np.abs(swing)))
    if swing[first] == 0:
        raise StabilityError("the step left no response")
    after = swing[first:] * np.sign(swing[first])
    return float(max(0.0, -np.min(after)) / abs(swing[first]))


def trip_time(table):
    if not np.max(table[:, 3]) > 1.0:
        raise StabilityError("the comparator did not trip in the ramp with the load step")
    return float(table[np.argmax(table[:, 3] > 0.5 * np.max(table[:, 3])), 0])


def load_step_time(without, v_worst):
    """The ramp reaches the least margin's level, but early enough for a whole window before the trip."""
    time, ramp = without[:, 0], without[:, 4]
    latest = trip_time(without) - LOAD_BEFORE_TRIP - LOAD_LEAST_WINDOW
    reached = time[np.argmax(ramp >= v_worst)] if np.any(ramp >= v_worst) else latest
    return float(min(max(reached, RUN_AT + LOAD_EARLIEST), latest))


def load_step(without, with_step, step_time):
    """Ring ratios of i_load and sense_drain after the step, and the margin left before the trip."""
    time = without[:, 0]
    trip = trip_time(without)
    end = min(step_time + LOAD_WINDOW, trip - LOAD_BEFORE_TRIP)
    if end < step_time + LOAD_LEAST_WINDOW * (1 - 1e-6):
        raise StabilityError("the load step is too close to the trip")
    window = (time > step_time) & (time < end)
    ratios = {}
    for column, name in ((1, "i_load"), (2, "sense_drain")):
        change = np.interp(time[window], with_step[:, 0], with_step[:, column]) - without[window, column]
        ratios[name] = ring_ratio(time[window], change)
    ramp = float(np.interp(step_time, time, without[:, 4]))
    return ratios, ramp, float(trip)


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise StabilityError(f"no time points between {start:g} s and {stop:g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def step_gain(table, size, loop):
    """DC loop gain from the opened loop's settled output; the reference's is taken positive."""
    time, output = table[:, 0], table[:, 1]
    if time[-1] < STEP_STOP * (1 - 1e-9):
        raise StabilityError(f"the {loop} step run ended at {time[-1]:g} s")
    before = window_mean(time, output, STEP_AT - 1e-6, STEP_AT - 0.1e-6)
    late = window_mean(time, output, STEP_STOP * (2 * SETTLED_SHARE - 1), STEP_STOP * SETTLED_SHARE)
    final = window_mean(time, output, STEP_STOP * SETTLED_SHARE, STEP_STOP)
    change = final - before
    if abs(final - late) > SETTLE_TOLERANCE * abs(change):
        raise StabilityError(f"the {loop} loop did not settle after its step")
    gain = change / size
    return gain if loop == "ref" else -gain


TOP_NODES = ("i_ramp", "i_thr", "i_load", "i_cmp", "vgp", "vgp_mirror", "v_ramp", "reset", "run",
             "sense_drain", "sense_channel", "out", "out_buf") + tuple(
                 node for pair in CMP_LOOPS.values() for node in pair)


def settle_deck(header, netlist):
    """Run raised with the ramp held at reset level, to find the state before the trip."""
    text = Path(netlist).read_text()
    names = list(TOP_NODES)
    names += [f"xref.{node}" for node in subckt_nodes(subckt(text, "ptat_ref"))]
    names += [f"xdut.{node}" for node in subckt_nodes(subckt(text, "cmp"))]
    ports = {f"xdut.{node}" for pair in CMP_LOOPS.values() for node in pair} | {"xdut.sense_drain", "xref.vgp"}
    names = [name for name in names if name not in ports]
    prints = "\n".join(f"print v({name})[last]" for name in names)
    return names, f"""state before the trip
{circuit(header, netlist, "vrun run_src 0 pwl(0 0 0.2u 0 0.21u {vdd})")}
.control
set num_threads=1
tran 1n 2u
let last = length(time) - 1
{prints}
.endc
.end
"""


def read_nodes(log, names):
    values = {}
    for line in log.splitlines():
        found = re.fullmatch(r"v\((\S+)\)\[last\] = (\S+)", line.strip())
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError as error:
                raise StabilityError(f"garbled node line: {line}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise StabilityError(f"the settling run gave no value for {', '.join(missing)}")
    return values


def nodeset_lines(values):
    items = [f"v({name})={value:.5g}" for name, value in sorted(values.items())
             if name not in ("v_ramp", "run", "reset")]
    return "\n".join(".nodeset " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))


LOOP_NODES = {"ref": ("vgp", "vgp_mirror"), **CMP_LOOPS}
LOOP_SOURCES = {loop: (f"v{loop}_break", f"i{loop}_break") for loop in LOOP_NODES}


def crosses_unity(gain):
    magnitude = np.abs(gain)
    return bool(np.any((magnitude[:-1] >= 1.0) != (magnitude[1:] >= 1.0)))


def summarize(frequency, gains, points, inside):
    """Figures over the ramp: the reference's peak positive loop gain and the comparator's least margin."""
    count = len(inside)
    ref = -gains["ref"][:count]
    loops = [loop for loop in gains if loop != "ref"]
    if not loops:
        raise StabilityError("no comparator loop in the results")
    for loop in loops:
        if not any(crosses_unity(gains[loop][k]) for k in range(count)):
            raise StabilityError(f"the {loop} loop has no unity-gain crossover anywhere on the ramp")
    margins = {loop: [phase_margin(frequency, gains[loop][k]) for k in range(count)] for loop in loops}
    least = {loop: int(np.argmin(values)) for loop, values in margins.items()}
    overlap = [abs(point["i_overlap_next"] / point["i_overlap"] - 1) for point in inside[1:]]
    figures = {
        "ref_loop_gain": float(np.max(np.abs(ref))),
        "cmp_margin_deg": float(min(min(values) for values in margins.values())),
    }
    for loop in loops:
        figures[f"{loop}_margin_deg"] = float(margins[loop][least[loop]])
        figures[f"{loop}_worst_v"] = inside[least[loop]]["v_ramp"]
        figures[f"{loop}_worst_index"] = least[loop]
        figures[f"{loop}_gain_dc"] = float(gains[loop][least[loop]][0].real)
    return figures | {
        "ramp_end_v": inside[-1]["v_ramp"],
        "clamp_start_na": points[0]["i_clamp"] * 1e9,
        "overlap_na": inside[-1]["i_overlap"] * 1e9,
        "overlap_step_change": float(max(overlap)) if overlap else 0.0,
        "points": count,
    }


def run_ngspice(deck, directory, name):
    return ngspice_batch.run(deck, directory, name, StabilityError, FAILURES)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise StabilityError(f"signoff environment incomplete: {error}") from error
    Path(directory, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    for loop in LOOPS:
        for run in RUNS:
            Path(directory, f"{loop}_{run}.txt").unlink(missing_ok=True)

    names, deck = settle_deck(header, netlist)
    nodeset = nodeset_lines(read_nodes(run_ngspice(deck, directory, "settle"), names))
    log = run_ngspice(sweep_deck(header, netlist, LOOP_SOURCES, nodeset), directory, "sweep")
    points = read_points(log)
    frequency, gains = loop_gains(directory, len(points))
    inside = ramp_range(points)

    figures = summarize(frequency, gains, points, inside)
    checks = {"ref": (0, REF_STEP)}
    for loop in CMP_LOOPS:
        index = figures[f"{loop}_worst_index"]
        checks[loop] = (index, CMP_SWING / abs(gains[loop][index][0].real))
    for loop, (index, size) in checks.items():
        point = inside[index]
        deck = step_deck(header, netlist, nodeset, loop, size, point["v_ramp"], point["i_overlap"], STEP_TIME)
        run_ngspice(deck, directory, f"step_{loop}")
        figures[f"{loop}_gain_step"] = step_gain(read_table(Path(directory) / f"step_{loop}.txt", 1), size, loop)
    figures["ref_loop_gain_dc"] = float(-gains["ref"][0][0].real)

    least = min(CMP_LOOPS, key=lambda loop: figures[f"{loop}_margin_deg"])
    worst = inside[figures[f"{least}_worst_index"]]
    run_ngspice(load_step_deck(header, netlist, nodeset, 0.0, RAMP_STOP, "load_without"), directory, "load_without")
    without = read_table(Path(directory) / "load_without.txt", 4)
    step_time = load_step_time(without, worst["v_ramp"])
    run_ngspice(load_step_deck(header, netlist, nodeset, LOAD_STEP, step_time, "load_with"), directory, "load_with")
    tables = [without, read_table(Path(directory) / "load_with.txt", 4)]
    ratios, ramp, trip = load_step(tables[0], tables[1], step_time)
    figures["load_step_ramp_v"] = ramp
    figures["load_step_ring_i_load"] = ratios["i_load"]
    figures["load_step_ring_sense_drain"] = ratios["sense_drain"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StabilityError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
