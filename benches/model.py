import csv
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import ngspice_batch  # noqa: E402
from model import therm_model as tm  # noqa: E402

TEMPS = (-20.0, 0.0, 20.0, 45.0, 70.0, 85.0)
SUPPLIES = (1.7, 1.8, 1.9)
COLD, HOT = TEMPS[0], TEMPS[-1]
MID_SUPPLY = 1.8

# stop of each ramp transient, from the operating point with a capacitance 15 % above the largest seen (ss)
STOP_CAPACITANCE = 4.2e-12
STOP_MARGIN = 0.15e-6

# ring node a crossings that bound the period, after the ring has left its start state
RING_FIRST_RISE = 2
RING_LAST_RISE = 6
RING_STOP = 44e-9

# ramp samples before the output edge, for the crossing and the charge at it
NEAR = 3e-9
FAR = 53e-9

# Each ramp runs twice. The first run finds the output edge, which 2 ns steps can cross in a single
# step and so place up to 2 ns off, and the second forces time points every GRID_STEP around it.
COARSE_STEP = 20e-9
GRID_STEP = 0.1e-9
GRID_BEFORE = 60e-9
GRID_AFTER = 30e-9
GRID_OFF = 1.0

NOISE_START = 1e3
NOISE_STOP = 1e9
NOISE_LOAD = 10e3

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

CSV_HEADER = ("corner", "sample", "temp_c", "vdd", "t_pulse_us", "ratio", "error_c")


class BenchError(Exception):
    pass


def blocks_circuit(header, netlist, run_at, run_source=True):
    """Reference, ramp and comparator with the interface cells and loads of cells/therm.spice."""
    run = f"vrun ramp_run_in 0 pwl(0 0 {run_at:g} 0 {run_at + 100e-12:g} {{vdd}})" if run_source \
        else "vrun ramp_run_in 0 0"
    return f""".include {header}
.include {netlist}

.param grid_start={GRID_OFF:g}
vgrid grid 0 pulse(0 1 {{grid_start}} {GRID_STEP:g} {GRID_STEP:g} {GRID_STEP:g} {4 * GRID_STEP:g})
rgrid grid 0 1meg noisy=0

vsupply supply 0 dc {{vdd}} ac 1
rsupply supply vdd 0.5
vground vss 0 0

xref vdd vss i_ramp i_thr i_load i_cmp ptat_ref
vramp_meas i_ramp v_ramp 0
xramp v_ramp ramp_reset vss ramp

* ramp_run as the logic drives it, reset through inv_2 and the blocks through buf_2
{run}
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
cw_ramp_reset ramp_reset vss 3f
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


def blocks_deck(header, netlist, points):
    """One session: an operating point at every point, and a ramp where the point asks for one."""
    run_at = 20e-9
    control = ["set num_threads=1", "option reltol=1e-4"]
    for temp, vdd, transient in points:
        control.append(set_point(temp, vdd, f"{GRID_OFF:g}"))
        control.append(f"""op
let iramp = i(vramp_meas)
let vth = v(i_thr)
echo op {temp:g} {vdd:g} $&iramp $&vth
let tstop = {run_at:g} + {STOP_CAPACITANCE:g} * vth / iramp + {STOP_MARGIN:g}""")
        if transient:
            control.append(f"""save v(ramp_run) v(cmp) v(v_ramp) v(i_thr) i(vramp_meas)
tran 5n $&tstop 0 {COARSE_STEP:g}
let half = {vdd:g} / 2
meas tran t_edge when v(cmp)=$&half rise=1
let grid_from = t_edge - {GRID_BEFORE:g}
let tfine = t_edge + {GRID_AFTER:g}
{set_point(temp, vdd, "$&grid_from")}
tran 1n $&tfine 0 2n
let half = {vdd:g} / 2
meas tran t_run when v(ramp_run)=$&half rise=1
meas tran t_out when v(cmp)=$&half rise=1
* the output edge kicks the ramp back, so the crossing is found from the ramp before the edge
let t_near = t_out - {NEAR:g}
let t_far = t_out - {FAR:g}
meas tran v_near find v(v_ramp) at=$&t_near
meas tran v_far find v(v_ramp) at=$&t_far
meas tran q_near integ i(vramp_meas) from=$&t_run to=$&t_near
meas tran q_far integ i(vramp_meas) from=$&t_run to=$&t_far
echo pulse {temp:g} {vdd:g} $&t_run $&t_out $&v_near $&v_far $&q_near $&q_far""")
        control.append("destroy all")
    body = "\n".join(control)
    return f"""model blocks: reference, ramp and comparator
{blocks_circuit(header, netlist, run_at)}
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


def noise_deck(header, netlist):
    """Thermal noise before the ramp: the threshold node, and i_ramp into a noiseless load."""
    circuit = blocks_circuit(header, netlist, 0.0, run_source=False)
    circuit = circuit.replace("vramp_meas i_ramp v_ramp 0",
                              f"vramp_meas i_ramp v_ramp 0\nrload v_ramp vss {NOISE_LOAD:g} noisy=0")
    circuit = circuit.replace("xramp v_ramp ramp_reset vss ramp\n", "")
    circuit = circuit.replace("cw_ramp_reset ramp_reset vss 3f\n", "")
    circuit = circuit.replace("xinv_reset ramp_run_in vss vss vdd vdd ramp_reset sky130_fd_sc_hd__inv_2\n", "")
    return f"""model noise: threshold node and ramp current
{circuit}
.control
set num_threads=1
set wr_singlescale
op
noise v(i_thr) vsupply dec 10 {NOISE_START:g} {NOISE_STOP:g}
let vrms = onoise_total
echo threshold_noise $&vrms
noise v(v_ramp) vsupply dec 10 {NOISE_START:g} {NOISE_STOP:g}
setplot noise3
wrdata ramp_noise.txt onoise_spectrum
.endc
.end
"""


# lines of an ngspice log that mean the run did not do its job
FAILURES = ("fatal", "no such vector", "singular matrix", "timestep too small", "failed", "aborted")


def run_ngspice(deck, directory, name):
    return ngspice_batch.run(deck, directory, name, BenchError, FAILURES)


FIELDS = {"op": 2, "pulse": 6, "ring": 1, "threshold_noise": 1}


def read_lines(log, tag):
    """Numbers of every line that starts with tag, keyed by temperature and supply where given."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        keyed = tag != "threshold_noise"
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


def block_points(operating, pulses, keys):
    """BlockPoint at every key; a point without its own ramp takes the supply shift of C_ramp and
    t_cmp interpolated in temperature between the two ends."""
    require(operating, keys, "op")
    measured = {}
    for key, values in pulses.items():
        i_ramp, v_threshold = operating[key]
        t_run, t_cross, t_out, q_trip = crossing(v_threshold, *values)
        if not (t_run < t_cross and t_run < t_out):
            raise BenchError(f"ramp edges out of order at {key}: {t_run}, {t_cross}, {t_out}")
        measured[key] = tm.BlockPoint(key[0], key[1], i_ramp, q_trip, v_threshold, t_out - t_cross)
    points = {}
    for key in keys:
        temp, vdd = key
        i_ramp, v_threshold = operating[key]
        if key in measured:
            points[key] = measured[key]
            continue
        require(measured, [(temp, MID_SUPPLY), (COLD, vdd), (COLD, MID_SUPPLY), (HOT, vdd), (HOT, MID_SUPPLY)],
                "pulse")
        mid = measured[(temp, MID_SUPPLY)]
        scale = tm.interpolate(temp, COLD, HOT,
                               tm.c_ramp(measured[(COLD, vdd)]) / tm.c_ramp(measured[(COLD, MID_SUPPLY)]),
                               tm.c_ramp(measured[(HOT, vdd)]) / tm.c_ramp(measured[(HOT, MID_SUPPLY)]))
        shift = tm.interpolate(temp, COLD, HOT,
                               measured[(COLD, vdd)].t_cmp - measured[(COLD, MID_SUPPLY)].t_cmp,
                               measured[(HOT, vdd)].t_cmp - measured[(HOT, MID_SUPPLY)].t_cmp)
        points[key] = tm.BlockPoint(temp, vdd, i_ramp, tm.c_ramp(mid) * scale * v_threshold, v_threshold,
                                    mid.t_cmp + shift)
    return points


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


def evaluate(points, delays):
    """Figures of the model from block points and stage delays over TEMPS x SUPPLIES."""
    pulses = {key: tm.t_pulse(point) for key, point in points.items()}
    ratio_cold = tm.ratio(pulses[(tm.TRIM_COLD, tm.TRIM_VDD)], delays[(tm.TRIM_COLD, tm.TRIM_VDD)])
    ratio_hot = tm.ratio(pulses[(tm.TRIM_HOT, tm.TRIM_VDD)], delays[(tm.TRIM_HOT, tm.TRIM_VDD)])

    rows = []
    errors = []
    for temp in TEMPS:
        for vdd in SUPPLIES:
            key = (temp, vdd)
            phase_errors = []
            for phase in tm.PHASES:
                reading = tm.ratio(pulses[key], delays[key], phase)
                linear = tm.linear_temperature(reading, ratio_cold, ratio_hot)
                phase_errors.append(tm.corrected_temperature(linear) - temp)
            error = tm.worst_abs(phase_errors)
            errors.append(error)
            rows.append((temp, vdd, pulses[key], tm.ratio(pulses[key], delays[key]), error))

    mid = [pulses[(temp, MID_SUPPLY)] for temp in TEMPS]
    linear = [tm.linear_temperature(tm.ratio(pulses[(temp, MID_SUPPLY)], delays[(temp, MID_SUPPLY)]),
                                    ratio_cold, ratio_hot) for temp in TEMPS]
    slopes = {temp: tm.sensitivity(TEMPS, mid, temp) for temp in TEMPS}
    steps = [tm.resolution(delays[(temp, vdd)], pulses[(temp, vdd)], slopes[temp])
             for temp in TEMPS for vdd in SUPPLIES]
    supply = [tm.supply_change([pulses[(temp, vdd)] for vdd in SUPPLIES], pulses[(temp, MID_SUPPLY)]) for temp in TEMPS]
    cmp_supply = [abs(points[(temp, SUPPLIES[-1])].t_cmp - points[(temp, SUPPLIES[0])].t_cmp)
                  for temp in (COLD, HOT)]

    figures = {
        "error_c": abs(tm.worst_abs(errors)),
        "resolution_c": max(steps),
        "pulse_supply_pct": max(supply),
        "sensitivity_cold_pct_per_k": 100 * slopes[COLD],
        "sensitivity_hot_pct_per_k": 100 * slopes[HOT],
        "c_ramp_cold_pf": tm.c_ramp(points[(COLD, MID_SUPPLY)]) * 1e12,
        "c_ramp_hot_pf": tm.c_ramp(points[(HOT, MID_SUPPLY)]) * 1e12,
        "t_cmp_supply_ns": max(cmp_supply) * 1e9,
        "t_cmp_cold_ns": points[(COLD, MID_SUPPLY)].t_cmp * 1e9,
        "t_cmp_hot_ns": points[(HOT, MID_SUPPLY)].t_cmp * 1e9,
        "t_pulse_cold_us": pulses[(COLD, MID_SUPPLY)] * 1e6,
        "t_pulse_hot_us": pulses[(HOT, MID_SUPPLY)] * 1e6,
        "stage_delay_hot_ns": max(delays[(HOT, vdd)] for vdd in SUPPLIES) * 1e9,
        "k2": tm.K2,
        "k2_fit": tm.fit_k2(TEMPS, linear),
    }
    return figures, rows


def noise_figures(log, directory, point, stage_delay, slope):
    found = read_lines(log, "threshold_noise")
    if None not in found:
        raise BenchError("the noise run printed no threshold noise")
    threshold_rms = found[None][0]
    try:
        spectrum = np.loadtxt(Path(directory) / "ramp_noise.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the ramp noise spectrum: {error}") from error
    if spectrum.shape[1] != 2 or spectrum.shape[0] < 10 or not np.all(np.isfinite(spectrum)):
        raise BenchError("ramp noise spectrum garbled")
    pulse = tm.t_pulse(point)
    ramp_slope = point.i_ramp / tm.c_ramp(point)
    from_threshold = tm.threshold_jitter(threshold_rms, ramp_slope)
    from_current = tm.charge_jitter(spectrum[:, 0], spectrum[:, 1] / NOISE_LOAD, pulse, point.i_ramp)
    jitter = math.hypot(from_threshold, from_current)
    return {
        "threshold_noise_uv_estimate": threshold_rms * 1e6,
        "jitter_ns_estimate": jitter * 1e9,
        "noise_c_estimate": jitter / (pulse * slope),
        "noise_counts_estimate": jitter / stage_delay,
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


def write_curves(path, corner, sample, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_HEADER)
        for temp, vdd, pulse, reading, error in rows:
            writer.writerow([corner, sample, f"{temp:g}", f"{vdd:g}", f"{pulse * 1e6:.6f}", f"{reading:.6f}",
                             f"{error:.4f}"])


def main():
    env = environment()
    directory = env["directory"]
    Path(directory, ".spiceinit").write_text(SPICEINIT)
    Path(directory, "ramp_noise.txt").unlink(missing_ok=True)

    keys = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
    ramps = {(temp, MID_SUPPLY) for temp in TEMPS} | {(temp, vdd) for temp in (COLD, HOT) for vdd in SUPPLIES}
    points = [(temp, vdd, (temp, vdd) in ramps) for temp, vdd in keys]
    blocks_log = run_ngspice(blocks_deck(env["header"], env["netlist"], points), directory, "blocks")
    ring_log = run_ngspice(ring_deck(env["header"], env["netlist"], RING_POINTS), directory, "ring")

    block = block_points(read_lines(blocks_log, "op"), read_lines(blocks_log, "pulse"), keys)
    delays = stage_delays(read_lines(ring_log, "ring"), keys)
    figures, rows = evaluate(block, delays)

    # noise at the corner's own supply, at the nearest model temperature
    nearest = min(TEMPS, key=lambda temp: abs(temp - env["temp"]))
    supply = min(SUPPLIES, key=lambda vdd: abs(vdd - env["vdd"]))
    noise_log = run_ngspice(set_temp_deck(noise_deck(env["header"], env["netlist"]), nearest, supply),
                            directory, "noise")
    slope = tm.sensitivity(TEMPS, [tm.t_pulse(block[(temp, MID_SUPPLY)]) for temp in TEMPS], nearest)
    figures.update(noise_figures(noise_log, directory, block[(nearest, supply)], delays[(nearest, supply)], slope))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime
    write_curves(Path(directory) / "model_curves.csv", env["corner"], env["seed"], rows)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: {seconds:.1f} CPU s in ngspice", file=sys.stderr)
    return 0


def set_temp_deck(deck, temp, vdd):
    return deck.replace(".control\n", f".control\n{set_point(temp, vdd)}", 1)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, tm.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
