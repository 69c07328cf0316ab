import csv
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import ngspice_batch  # noqa: E402
from model import therm_model as tm  # noqa: E402

TEMPS = (-20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0, 80.0, 85.0)
SUPPLIES = (1.7, 1.8, 1.9)
COLD, HOT = TEMPS[0], TEMPS[-1]
MID_SUPPLY = tm.TRIM_VDD

# stop of each ramp transient, from the operating point with a capacitance 15 % above the largest seen (ss)
STOP_CAPACITANCE = 4.2e-12
STOP_MARGIN = 0.15e-6
RUN_AT = 20e-9

# ring node a crossings that bound the period, after the ring has left its start state
RING_FIRST_RISE = 2
RING_LAST_RISE = 6
RING_STOP = 44e-9

# ramp samples before the output edge, for the crossing and the charge at it
NEAR = 3e-9
FAR = 53e-9

# 2 ns steps can cross the output edge in a single step and so place it up to 2 ns off, so each
# ramp forces time points every GRID_STEP around its edge.
COARSE_STEP = 20e-9
GRID_STEP = 0.1e-9
GRID_BEFORE = 60e-9
GRID_AFTER = 40e-9
GRID_GUARD = 5e-9
GRID_OFF = 1.0

# held ramp for the operating points and the noise runs
HOLD_OFF = 1e15
HOLD_ON = 1.0
NOISE_LOAD = 10e3
HOLD_TOLERANCE = 1e-3
NOISE_START = 1.0
NOISE_STOP = 1e9
SETTLE_RUN_AT = 0.2e-6
SETTLE_STOP = 2e-6
OVERLAP_HIGH = 0.4e-6
OVERLAP_LOW = -0.2e-6
OVERLAP_STEP = 2e-9
OVERLAP_MARGIN = 5e-9

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

CSV_HEADER = ("corner", "sample", "temp_c", "vdd", "t_pulse_us", "ratio", "error_c")


class BenchError(Exception):
    pass


HALF_THRESHOLD = "bhold hold 0 v=v(i_thr)/2"
SWEPT = "vhold hold 0 dc 0 ac 1"


def blocks_circuit(header, netlist, run, ramp=True, hold_load=HOLD_OFF, hold=HALF_THRESHOLD):
    """Reference, ramp and comparator with the interface cells and loads of cells/therm.spice."""
    ramp_lines = "xramp v_ramp ramp_reset vss ramp\ncw_ramp_reset ramp_reset vss 3f"
    if not ramp:
        # a held ramp injects no current through the sense gate's overlap, so the same current is put into i_load
        ramp_lines = f"iov 0 i_load dc {OVERLAP_HIGH:g}"
    return f""".include {header}
.include {netlist}

.param grid_start={GRID_OFF:g}
vgrid grid 0 pulse(0 1 {{grid_start}} {GRID_STEP:g} {GRID_STEP:g} {GRID_STEP:g} {4 * GRID_STEP:g})
rgrid grid 0 1meg noisy=0

vsupply supply 0 dc {{vdd}} ac 0
rsupply supply vdd 0.5
vground vss 0 0

xref vdd vss i_ramp i_thr i_load i_cmp ptat_ref
vramp_meas i_ramp v_ramp 0
{ramp_lines}

* a noiseless source that holds the ramp for operating points and noise runs
{hold}
rhold hold v_ramp {hold_load:g} noisy=0

* ramp_run as the logic drives it, reset through inv_2 and the blocks through buf_2
vrun ramp_run_in 0 {run}
xinv_reset ramp_run_in vss vss vdd vdd ramp_reset sky130_fd_sc_hd__inv_2
xbuf_run ramp_run_in vss vss vdd vdd ramp_run sky130_fd_sc_hd__buf_2
xcmp vdd vss v_ramp i_thr i_load i_cmp ramp_run cmp cmp
xbuf_cmp cmp vss vss vdd vdd cmp_out sky130_fd_sc_hd__buf_2

* gro_core's gating inputs on ramp_run and cmp
cgate_run ramp_run vss 2f
cgate_cmp cmp vss 2f

cw_v_ramp v_ramp vss 4f
cw_i_thr i_thr vss 3f
cw_i_load i_load vss 3f
cw_i_cmp i_cmp vss 3f
cw_cmp cmp vss 5f
cw_ramp_run ramp_run vss 6f
"""


def set_point(temp, vdd, grid_start=None):
    # reset reloads the deck's .temp, so the temperature is set after it
    grid = "" if grid_start is None else f"alterparam grid_start={grid_start}\n"
    return f"""alterparam vdd={vdd:g}
{grid}reset
option temp={temp:g}
"""


# the ramp current is read with the ramp held at half the threshold, the mean of its rise, and the
# results are kept in the const plot because every analysis starts a new plot
HELD_OP = f"""alter rhold = {HOLD_ON:g}
op
let const.vth = v(i_thr)
let const.iramp = i(vramp_meas)
alter rhold = {HOLD_OFF:g}"""


def blocks_deck(header, netlist, points):
    """One session: the ramp current with the ramp held at half the threshold at every point, and a
    ramp transient where the point asks for one.

    Only the first ramp runs coarsely to find its output edge. Every later ramp places its forced
    time points around an edge predicted from the last one measured, scaled by the threshold over
    the current, and the bench fails where the edge fell outside them.
    """
    control = ["set num_threads=1", "option reltol=1e-4", "let vth = 0", "let iramp = 0", "let tedge = 0",
               "let scale = 0", "let tpred = 0",
               "let from = 0", "let tfine = 0"]
    first = True
    for temp, vdd, transient in points:
        control.append(set_point(temp, vdd, f"{GRID_OFF:g}"))
        control.append(f"""{HELD_OP}
echo op {temp:g} {vdd:g} $&const.iramp $&const.vth""")
        if not transient:
            control.append("destroy all")
            continue
        if first:
            control.append(f"""let tstop = {RUN_AT:g} + {STOP_CAPACITANCE:g} * const.vth / const.iramp + {STOP_MARGIN:g}
save v(ramp_run) v(cmp) v(v_ramp) v(i_thr) i(vramp_meas)
tran 5n $&tstop 0 {COARSE_STEP:g}
meas tran t_edge when v(cmp)={vdd / 2:g} rise=1
let const.tedge = t_edge
let const.scale = const.vth / const.iramp""")
            first = False
        control.append(f"""let const.tpred = {RUN_AT:g} + (const.tedge - {RUN_AT:g}) * const.vth / const.iramp / const.scale
let const.from = const.tpred - {GRID_BEFORE:g}
let const.tfine = const.tpred + {GRID_AFTER:g}
{set_point(temp, vdd, "$&const.from")}save v(ramp_run) v(cmp) v(v_ramp) v(i_thr) i(vramp_meas)
tran 1n $&const.tfine 0 2n
meas tran t_run when v(ramp_run)={vdd / 2:g} rise=1
meas tran t_out when v(cmp)={vdd / 2:g} rise=1
* the output edge kicks the ramp back, so the crossing is found from the ramp before the edge
let t_near = t_out - {NEAR:g}
let t_far = t_out - {FAR:g}
meas tran v_near find v(v_ramp) at=$&t_near
meas tran v_far find v(v_ramp) at=$&t_far
meas tran q_near integ i(vramp_meas) from=$&t_run to=$&t_near
meas tran q_far integ i(vramp_meas) from=$&t_run to=$&t_far
echo pulse {temp:g} {vdd:g} $&t_run $&t_out $&v_near $&v_far $&q_near $&q_far $&const.from
let const.tedge = t_out
let const.scale = const.vth / const.iramp
destroy all""")
    body = "\n".join(control)
    run = f"pwl(0 0 {RUN_AT:g} 0 {RUN_AT + 100e-12:g} {{vdd}})"
    return f"""model blocks: reference, ramp and comparator
{blocks_circuit(header, netlist, run)}
.control
{body}
.endc
.end
"""


def ring_deck(header, netlist, points):
    # A 100 ps step limit lengthens the period by about 0.1 % against 10 ps steps (ss, -20 C), far
    # below what quantization and resolution need, at a fifth of the cost.
    control = ["set num_threads=1", "save v(xdut.a)"]
    for temp, vdd in points:
        control.append(set_point(temp, vdd))
        control.append(f"""tran 10p {RING_STOP:g} 0 100p
let half = {vdd:g} / 2
meas tran t_first when v(xdut.a)=$&half rise={RING_FIRST_RISE}
meas tran t_last when v(xdut.a)=$&half rise={RING_LAST_RISE}
let period = (t_last - t_first) / {RING_LAST_RISE - RING_FIRST_RISE}
echo ring {temp:g} {vdd:g} $&period
destroy all""")
    body = "\n".join(control)
    return f"""model ring: gro_core running on window_en with its latch and counter loads
.include {header}
.include {netlist}

vsupply supply 0 {{vdd}}
rsupply supply vdd 0.5
vground vss 0 0

vwindow window_src 0 pwl(0 0 0.5n 0 0.6n {{vdd}})
xbuf_mode vss vss vss vdd vdd test_mode sky130_fd_sc_hd__buf_2
xbuf_gate vss vss vss vdd vdd test_gate sky130_fd_sc_hd__buf_2
xbuf_run vss vss vss vdd vdd ramp_run sky130_fd_sc_hd__buf_2
xbuf_cmp vss vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xbuf_window window_src vss vss vdd vdd window_en sky130_fd_sc_hd__buf_2
xbuf_hold vss vss vss vdd vdd ring_hold sky130_fd_sc_hd__buf_2
xdut vdd vss ramp_run cmp window_en test_mode test_gate ring_hold qa qb qc gro_core

xbuf_qa qa vss vss vdd vdd qa_out sky130_fd_sc_hd__buf_2
xbuf_qb qb vss vss vdd vdd qb_out sky130_fd_sc_hd__buf_2
xbuf_qc qc vss vss vdd vdd qc_out sky130_fd_sc_hd__buf_2
xcount qc_out count_d vdd vss vss vdd vdd count_q sky130_fd_sc_hd__dfrtp_1
xtoggle count_q vss vss vdd vdd count_d sky130_fd_sc_hd__inv_1

* start frozen in a valid state (a, b, c = 1, 0, 1)
.ic v(xdut.a)={{vdd}} v(xdut.b)=0 v(xdut.c)={{vdd}}
.control
{body}
.endc
.end
"""


def settle_deck(header, netlist, temp, vdd):
    """ramp_run raised with the ramp held at ground, for a state of every node before the trip."""
    run = f"pwl(0 0 {SETTLE_RUN_AT:g} 0 {SETTLE_RUN_AT + 10e-9:g} {{vdd}})"
    return f"""model noise: state before the trip
{blocks_circuit(header, netlist, run, ramp=False, hold_load=NOISE_LOAD, hold=SWEPT)}
.control
set num_threads=1
set filetype=ascii
{set_point(temp, vdd)}save all
tran 1n {SETTLE_STOP:g} {SETTLE_STOP * 0.99:g}
write settle.raw
.endc
.end
"""


def noise_deck(header, netlist, temp, vdd, nodeset):
    """Noise with ramp_run high and the ramp held at the threshold.

    A held comparator lacks the current that the moving ramp injects through the sense gate's
    overlap and latches at the threshold (doc/failures.rst). That current enters the sense drain
    and leaves through the clamp, so a current into i_load stands in for it. The least current that
    keeps the held comparator open is found by a sweep from the settled state, and the noise is
    run a little above it. The run fails if its operating point has tripped.
    """
    return f"""model noise: reference, ramp current and comparator at the trip
{blocks_circuit(header, netlist, "dc {vdd}", ramp=False, hold_load=NOISE_LOAD, hold=SWEPT)}
{nodeset}
.control
set num_threads=1
set wr_singlescale
let vth = 0
let vhold = 0
let iov = 0
{set_point(temp, vdd)}op
let const.vth = v(i_thr)
let const.vhold = const.vth - v(v_ramp) + v(hold)
alter vhold dc = $&const.vhold
dc iov {OVERLAP_HIGH:g} {OVERLAP_LOW:g} {-OVERLAP_STEP:g}
meas dc i_trip when v(cmp)={vdd / 2:g} rise=1
let const.iov = i_trip + {OVERLAP_MARGIN:g}
alter iov dc = $&const.iov
op
let vramp = v(v_ramp)
let vcmp = v(cmp)
let iramp = i(vramp_meas)
echo noise_point $&const.vth $&vramp $&vcmp $&iramp $&const.iov
* the spectra are in the plot before the integrated one
noise v(i_load) vhold dec 10 {NOISE_START:g} {NOISE_STOP:g}
setplot previous
wrdata cmp_noise.txt onoise_spectrum inoise_spectrum
noise v(v_ramp) vhold dec 10 {NOISE_START:g} {NOISE_STOP:g}
setplot previous
wrdata ramp_noise.txt onoise_spectrum
.endc
.end
"""


# lines of an ngspice log that mean the run did not do its job
FAILURES = ("fatal", "no such vector", "singular matrix", "timestep too small", "failed", "aborted")


def run_ngspice(deck, directory, name):
    return ngspice_batch.run(deck, directory, name, BenchError, FAILURES)


FIELDS = {"op": 2, "pulse": 7, "ring": 1, "noise_point": 5}
UNKEYED = ("noise_point",)


def read_lines(log, tag):
    """Numbers of every line that starts with tag, keyed by temperature and supply where given."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        keyed = tag not in UNKEYED
        expected = FIELDS[tag] + (2 if keyed else 0)
        if len(words) != 1 + expected:
            raise BenchError(f"garbled {tag} line: {line}")
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError as error:
            raise BenchError(f"garbled {tag} line: {line}") from error
        if not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"{tag} line with a value that is not finite: {line}")
        key = (numbers[0], numbers[1]) if keyed else None
        if key in found:
            raise BenchError(f"{tag} printed twice for {key}")
        found[key] = numbers[2:] if keyed else numbers
    return found


def require(found, keys, tag):
    missing = [key for key in keys if key not in found]
    if missing:
        raise BenchError(f"no {tag} result at {', '.join(f'{t:g} C {v:g} V' for t, v in missing)}")


def crossing(v_threshold, t_run, t_out, v_near, v_far, q_near, q_far):
    """Time and charge at which the ramp crosses the threshold, found on the straight ramp before the edge."""
    if not v_near > v_far:
        raise BenchError(f"the ramp does not rise before the output edge ({v_far:g} V to {v_near:g} V)")
    share = (v_threshold - v_far) / (v_near - v_far)
    t_cross = t_out - FAR + share * (FAR - NEAR)
    return t_run, t_cross, t_out, q_far + share * (q_near - q_far)


def ramp_point(key, v_threshold, values):
    """BlockPoint of one ramp transient, with the mean current from reset to the crossing."""
    *values, grid_from = values
    t_run, t_cross, t_out, charge = crossing(v_threshold, *values)
    if not grid_from + GRID_GUARD <= t_out <= grid_from + GRID_BEFORE + GRID_AFTER - GRID_GUARD:
        raise BenchError(f"the output edge at {key} fell at {t_out:g} s, outside the forced time points from "
                         f"{grid_from:g} s")
    if not (t_run < t_cross and t_run < t_out):
        raise BenchError(f"ramp edges out of order at {key}: {t_run}, {t_cross}, {t_out}")
    return tm.BlockPoint(key[0], key[1], charge / (t_cross - t_run), v_threshold, charge / v_threshold,
                         t_out - t_cross)


def block_points(operating, pulses, keys):
    require(operating, keys, "op")
    ramps = {key: ramp_point(key, operating[key][1], values) for key, values in pulses.items()}
    temps = sorted({temp for temp, vdd in keys})
    supplies = sorted({vdd for temp, vdd in keys})
    return tm.grid_points(operating, ramps, temps, supplies, MID_SUPPLY), ramps


RING_POINTS = ((COLD, SUPPLIES[0]), (HOT, SUPPLIES[0]), (HOT, SUPPLIES[-1]))


def stage_delays(rings, keys):
    """Stage delay at every key, from the plane in ln(delay) through the three ring points."""
    require(rings, RING_POINTS, "ring")
    if any(not rings[key][0] > 0 for key in RING_POINTS):
        raise BenchError("a ring period that is not positive")
    logs = [math.log(rings[key][0] / 6) for key in RING_POINTS]
    per_kelvin = (logs[1] - logs[0]) / (HOT - COLD)
    per_volt = (logs[2] - logs[1]) / (SUPPLIES[-1] - SUPPLIES[0])
    return {(temp, vdd): math.exp(logs[1] + per_kelvin * (temp - HOT) + per_volt * (vdd - SUPPLIES[0]))
            for temp, vdd in keys}


def read_raw_state(path):
    """Node voltages at the last point of an ascii raw file, inner device nodes left out."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise BenchError(f"{path}: not an ascii raw file") from error
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) != 3:
            raise BenchError(f"{path}: garbled variable line: {line}")
        names.append((words[1], words[2]))
    numbers = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(numbers) < count or len(numbers) % count:
        raise BenchError(f"{path}: {len(numbers)} values for {count} variables")
    try:
        last = [float(number) for number in numbers[-count:]]
    except ValueError as error:
        raise BenchError(f"{path}: garbled value: {error}") from error
    state = {}
    for (name, kind), value in zip(names, last):
        found = re.fullmatch(r"v\(([^#()]+)\)", name)
        if kind == "voltage" and found:
            state[found.group(1)] = value
    if not state:
        raise BenchError(f"{path}: no node voltage")
    return state


# nodes driven by a source, which take no nodeset
DRIVEN = {"supply", "vdd", "vss", "hold", "ramp_run_in", "grid", "v_ramp", "i_ramp"}


def nodeset_lines(state):
    items = [f"v({name})={value:.6g}" for name, value in sorted(state.items()) if name not in DRIVEN]
    if not items:
        raise BenchError("no node to set")
    return "\n".join(".nodeset " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))


def read_spectrum(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.shape[1] != columns + 1 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: garbled spectrum")
    return data


def noise_figures(noise_point, cmp_spectrum, ramp_spectrum, point, stage_delay, slope, errors):
    """Noise of one reading and of a trim reading, as timing jitter and in degrees (estimates)."""
    v_threshold, v_ramp, v_cmp, _, overlap = noise_point
    if v_cmp > 0.5 * point.vdd:
        raise BenchError(f"the comparator had tripped at the noise run's operating point ({v_cmp:g} V)")
    if not abs(v_ramp - v_threshold) < HOLD_TOLERANCE:
        raise BenchError(f"the held ramp {v_ramp:g} V is not at the threshold {v_threshold:g} V")
    frequency = cmp_spectrum[:, 0]
    if not np.allclose(ramp_spectrum[:, 0], frequency):
        raise BenchError("the noise runs are on different frequency grids")
    output, threshold_density = cmp_spectrum[:, 1], cmp_spectrum[:, 2]
    if np.any(threshold_density <= 0):
        raise BenchError("no gain from the ramp to i_load")
    band = tm.bandwidth(frequency, output / threshold_density)
    current_density = ramp_spectrum[:, 1] / NOISE_LOAD

    pulse = tm.t_pulse(point)
    ramp_slope = point.i_ramp / point.c_ramp

    def variance(readings):
        return (tm.jitter_variance(frequency, threshold_density,
                                   lambda f: tm.threshold_window(f, ramp_slope, band), readings)
                + tm.jitter_variance(frequency, current_density,
                                     lambda f: tm.charge_window(f, pulse, point.i_ramp), readings))

    reading = math.sqrt(variance(1))
    trim = math.sqrt(variance(tm.TRIM_READINGS))
    reading_c = tm.noise_in_degrees(reading, pulse, slope)
    trim_c = tm.noise_in_degrees(trim, pulse, slope)
    return {
        "noise_overlap_na_estimate": overlap * 1e9,
        "noise_band_mhz_estimate": band * 1e-6,
        "jitter_ns_estimate": reading * 1e9,
        "noise_c_estimate": reading_c,
        "noise_counts_estimate": reading / stage_delay,
        "noise_trim_c_estimate": trim_c,
        "error_with_noise_c_estimate": tm.error_with_noise(errors, reading_c, trim_c),
    }


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "directory": os.environ["SIGNOFF_DIR"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "seed": os.environ.get("SIGNOFF_SEED") or "0",
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from error


MISMATCH = re.compile(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


def nominal_header(text):
    """The header with mismatch switched off, or None where it is off already."""
    found = MISMATCH.findall(text)
    if len(found) != 1:
        raise BenchError(f"the header sets MC_MM_SWITCH {len(found)} times, expected once")
    if float(found[0][1]) == 0:
        return None
    return MISMATCH.sub(r"\g<1>0", text)


def write_curves(path, corner, sample, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_HEADER)
        for temp, vdd, pulse, reading, error in rows:
            writer.writerow([corner, sample, f"{temp:g}", f"{vdd:g}", f"{pulse * 1e6:.6f}", f"{reading:.6f}",
                             f"{error:.4f}"])


def simulate_blocks(env, keys, ramps):
    log = run_ngspice(blocks_deck(env["header"], env["netlist"], [key + (key in ramps,) for key in keys]),
                      env["directory"], "blocks")
    operating = read_lines(log, "op")
    pulses = read_lines(log, "pulse")
    require(pulses, sorted(ramps), "pulse")
    return operating, pulses


def nominal_part(env, operating, points):
    """i_ramp and v_threshold of the nominal part at mid supply, with the sample's ramp share."""
    header = nominal_header(Path(env["header"]).read_text())
    if header is None:
        return None
    path = Path(env["directory"]) / "header_nominal.spice"
    path.write_text(header)
    keys = [(temp, MID_SUPPLY) for temp in TEMPS]
    log = run_ngspice(blocks_deck(path, env["netlist"], [key + (False,) for key in keys]), env["directory"], "nominal")
    nominal = read_lines(log, "op")
    require(nominal, keys, "nominal op")
    return {temp: (nominal[key][0] * points[key].i_ramp / operating[key][0], nominal[key][1])
            for temp, key in zip(TEMPS, keys)}


def main():
    env = environment()
    directory = env["directory"]
    Path(directory, ".spiceinit").write_text(SPICEINIT)
    for name in ("ramp_noise.txt", "cmp_noise.txt", "settle.raw"):
        Path(directory, name).unlink(missing_ok=True)

    keys = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
    ramps = {(temp, MID_SUPPLY) for temp in TEMPS} | {(temp, vdd) for temp in (COLD, HOT) for vdd in SUPPLIES}
    operating, pulses = simulate_blocks(env, keys, ramps)
    ring_log = run_ngspice(ring_deck(env["header"], env["netlist"], RING_POINTS), directory, "ring")
    points, measured = block_points(operating, pulses, keys)
    delays = stage_delays(read_lines(ring_log, "ring"), keys)
    nominal = nominal_part(env, operating, points)
    figures, rows = tm.evaluate(points, delays, nominal)

    shares = [100 * (measured[key].i_ramp / operating[key][0] - 1) for key in sorted(measured)]
    figures["ramp_current_rise_pct"] = tm.worst_abs(shares)
    room = (27.0, MID_SUPPLY)
    near = min(TEMPS, key=lambda temp: abs(temp - room[0]))
    figures["i_ramp_ua"] = points[(near, MID_SUPPLY)].i_ramp * 1e6
    if nominal is not None:
        figures["i_ramp_shift_pct"] = 100 * (points[(near, MID_SUPPLY)].i_ramp / nominal[near][0] - 1)
    else:
        figures["i_ramp_shift_pct"] = 0.0

    # noise at the corner's own supply, at the nearest model temperature
    temp = min(TEMPS, key=lambda value: abs(value - env["temp"]))
    vdd = min(SUPPLIES, key=lambda value: abs(value - env["vdd"]))
    run_ngspice(settle_deck(env["header"], env["netlist"], temp, vdd), directory, "settle")
    nodeset = nodeset_lines(read_raw_state(Path(directory) / "settle.raw"))
    noise_log = run_ngspice(noise_deck(env["header"], env["netlist"], temp, vdd, nodeset), directory, "noise")
    found = read_lines(noise_log, "noise_point")
    if None not in found:
        raise BenchError("the noise run printed no operating point")
    mid = [tm.t_pulse(points[(value, MID_SUPPLY)]) for value in TEMPS]
    slope = tm.sensitivity(TEMPS, mid, temp)
    figures.update(noise_figures(found[None], read_spectrum(Path(directory) / "cmp_noise.txt", 2),
                                 read_spectrum(Path(directory) / "ramp_noise.txt", 1), points[(temp, vdd)],
                                 delays[(temp, vdd)], slope, {(row[0], row[1]): row[4] for row in rows}))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime
    write_curves(Path(directory) / "model_curves.csv", env["corner"], env["seed"], rows)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: {seconds:.1f} CPU s in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, tm.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
