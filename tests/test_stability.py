import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stability  # noqa: E402


def two_port(g, y_in, y_out):
    """Tian's two runs on a unilateral loop: y drives a transconductance g into x."""
    voltage_y = 1 / (1 + (g + y_in) / y_out)
    voltage_run = (voltage_y - 1, voltage_y, -y_in * voltage_y)
    node = 1 / (y_in + y_out + g)
    current_run = (node, node, -y_in * node)
    return [np.array([value], dtype=complex) for value in voltage_run], \
        [np.array([value], dtype=complex) for value in current_run]


def test_tian_known_loop():
    voltage_run, current_run = two_port(1e-3, 0.5e-6, 1e-6)
    gain = stability.tian(voltage_run, current_run)
    assert gain[0].real == pytest.approx(1e-3 / 1.5e-6, rel=1e-9)


def test_tian_positive_feedback_is_negative():
    voltage_run, current_run = two_port(-0.4e-6, 0.2e-6, 1e-6)
    gain = stability.tian(voltage_run, current_run)
    assert gain[0].real == pytest.approx(-0.4 / 1.2, rel=1e-9)


def two_pole(frequency, dc, first, second):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def grid():
    return np.logspace(1, 10, 91)


def expected_margin(dc, first, second):
    fine = np.logspace(1, 10, 200001)
    gain = two_pole(fine, dc, first, second)
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[crossing]))


def test_phase_margin_two_poles():
    margin = stability.phase_margin(grid(), two_pole(grid(), 100, 1e4, 1e6))
    assert margin == pytest.approx(expected_margin(100, 1e4, 1e6), abs=0.5)
    assert 50 < margin < 60


def test_phase_margin_without_crossing():
    assert stability.phase_margin(grid(), two_pole(grid(), 0.5, 1e4, 1e6)) == 180.0


def test_phase_margin_gain_never_falls():
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(grid(), np.full(91, 5.0 + 0j))


def points(count):
    return [{"index": k, "v_ramp": 0.1 * k, "i_overlap": 50e-9, "i_overlap_next": 50e-9,
             "i_clamp": 200e-9 - 11e-9 * k, "v_decide": 0.01, "v_load": 1.0} for k in range(count)]


def test_summary_picks_worst_in_both_orders():
    frequency = grid()
    good = two_pole(frequency, 100, 1e4, 1e7)
    poor = two_pole(frequency, 100, 1e4, 1e6)
    reference = -two_pole(frequency, 0.3, 1e5, 1e7)
    for order in ((good, poor), (poor, good)):
        gains = {"ref": np.array([reference, reference * 1.2]), "clamp": np.array(order)}
        figures = stability.summarize(frequency, gains, points(2), points(2))
        assert figures["cmp_margin_deg"] == pytest.approx(expected_margin(100, 1e4, 1e6), abs=0.5)
        assert figures["clamp_margin_deg"] == figures["cmp_margin_deg"]
        assert figures["clamp_worst_v"] == pytest.approx(0.0 if order[0] is poor else 0.1)
        assert figures["ref_loop_gain"] == pytest.approx(0.36, rel=1e-6)


def test_summary_takes_the_least_of_several_loops():
    frequency = grid()
    good = two_pole(frequency, 100, 1e4, 1e7)
    poor = two_pole(frequency, 100, 1e4, 1e6)
    reference = -two_pole(frequency, 0.3, 1e5, 1e7)
    for first, second in ((good, poor), (poor, good)):
        gains = {"ref": np.array([reference]), "clamp": np.array([first]), "other": np.array([second])}
        figures = stability.summarize(frequency, gains, points(1), points(1))
        assert figures["cmp_margin_deg"] == pytest.approx(expected_margin(100, 1e4, 1e6), abs=0.5)
        assert figures["clamp_margin_deg"] > figures["other_margin_deg"] if first is good else \
            figures["clamp_margin_deg"] < figures["other_margin_deg"]


def test_summary_without_crossover_fails():
    frequency = grid()
    reference = -two_pole(frequency, 0.3, 1e5, 1e7)
    low = two_pole(frequency, 0.5, 1e4, 1e6)
    gains = {"ref": np.array([reference, reference]), "clamp": np.array([low, low])}
    with pytest.raises(stability.StabilityError, match="crossover"):
        stability.summarize(frequency, gains, points(2), points(2))


def test_summary_without_comparator_loop_fails():
    frequency = grid()
    reference = -two_pole(frequency, 0.3, 1e5, 1e7)
    with pytest.raises(stability.StabilityError):
        stability.summarize(frequency, {"ref": np.array([reference])}, points(1), points(1))


def test_ramp_range_stops_at_end_share():
    sweep = points(20)
    inside = stability.ramp_range(sweep)
    assert inside[-1]["i_clamp"] >= 0.1 * sweep[0]["i_clamp"]
    assert len(inside) == 17


def test_ramp_range_latched_fails():
    sweep = points(20)
    sweep[3]["v_decide"] = 1.8
    with pytest.raises(stability.StabilityError):
        stability.ramp_range(sweep)


def test_ramp_range_short_sweep_fails():
    with pytest.raises(stability.StabilityError):
        stability.ramp_range(points(5))


def test_read_points_garbled():
    with pytest.raises(stability.StabilityError):
        stability.read_points("point 0 0.1 x")
    with pytest.raises(stability.StabilityError):
        stability.read_points("no points here")


def test_read_blocks_rejects_bad_files(tmp_path):
    with pytest.raises(stability.StabilityError):
        stability.read_blocks(tmp_path / "missing.txt", 3, 1)
    rows = [" ".join(["1.0"] * 7) for _ in range(stability.frequency_count())]
    good = tmp_path / "good.txt"
    good.write_text("\n".join(rows))
    frequency, values = stability.read_blocks(good, 3, 1)
    assert values.shape == (1, stability.frequency_count(), 3)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(rows[:-1]))
    with pytest.raises(stability.StabilityError):
        stability.read_blocks(short, 3, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(rows[:-1] + ["1.0 nan? 1 1 1 1 1"]))
    with pytest.raises(stability.StabilityError):
        stability.read_blocks(garbled, 3, 1)


NETLIST = """.subckt ptat_ref vdd vss i_ramp i_thr i_load i_cmp
xmp1a p1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18
xmp1b p1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18
xmp2a p2 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18
xmp2b p2 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18
xmp2c vgp vcp p2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4
.ends ptat_ref
"""


def test_reference_break_keeps_the_diode():
    copy = stability.ptat_ref_loop(NETLIST)
    assert "xmp1a p1 vgp_mirror vdd vdd" in copy
    assert "xmp1b p1 vgp_mirror vdd vdd" in copy
    assert "xmp2a p2 vgp vdd vdd" in copy
    assert "xmp2b p2 vgp vdd vdd" in copy
    assert "xmp2c vgp vcp p2 vdd" in copy
    assert copy.splitlines()[0].endswith("i_cmp vgp vgp_mirror")


def test_reference_break_without_diode_fails():
    with pytest.raises(stability.StabilityError):
        stability.ptat_ref_loop(NETLIST.replace("xmp2b ", "xmq2b "))
    with pytest.raises(stability.StabilityError):
        stability.ptat_ref_loop("* empty\n")


def damped_extreme(frequency, decay):
    omega = 2 * np.pi * frequency
    when = (np.pi - np.arctan(1 / (omega * decay))) / omega
    return np.exp(-when / decay) * abs(np.cos(omega * when))


def test_ring_ratio_underdamped_and_damped():
    time = np.linspace(0, 5e-6, 5001)
    decay = np.exp(-time / 0.5e-6)
    ringing = 1e-3 * decay * np.cos(2 * np.pi * 1e6 * time)
    expected = damped_extreme(1e6, 0.5e-6)
    assert stability.ring_ratio(time, ringing) == pytest.approx(expected, rel=0.02)
    assert stability.ring_ratio(time, -ringing) == pytest.approx(expected, rel=0.02)
    assert stability.ring_ratio(time, 1e-3 * decay) < 0.01


def test_ring_ratio_without_response_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(stability.StabilityError):
        stability.ring_ratio(time, np.zeros_like(time))


def step_table(final, late):
    time = np.linspace(0, stability.STEP_STOP, 2001)
    output = np.where(time > stability.STEP_AT, final, 1.0)
    output[(time > 0.5 * stability.STEP_STOP) & (time < stability.STEP_STOP * stability.SETTLED_SHARE)] = late
    return np.column_stack([time, output])


def test_step_gain_signs_and_settling():
    assert stability.step_gain(step_table(0.99, 0.99), 2e-4, "cascode") == pytest.approx(50.0)
    assert stability.step_gain(step_table(1.0003, 1.0003), 1e-3, "ref") == pytest.approx(0.3)
    with pytest.raises(stability.StabilityError):
        stability.step_gain(step_table(0.99, 0.995), 2e-4, "cascode")
    with pytest.raises(stability.StabilityError):
        stability.step_gain(step_table(0.99, 0.99)[:-100], 2e-4, "cascode")


def ramp_tables(trip, step_time, ring):
    time = np.linspace(0, 4e-6, 4001)
    out = np.where(time > trip, 1.8, 0.0)
    ramp = 0.15e6 * time
    without = np.column_stack([time, np.full_like(time, 1.0), np.full_like(time, 0.3), out, ramp])
    response = np.where(time > step_time, 1e-3 * np.exp(-(time - step_time) / 0.25e-6)
                        * np.cos(2 * np.pi * 2e6 * (time - step_time)) * ring, 0.0)
    with_step = without.copy()
    with_step[:, 2] += response
    with_step[:, 1] += np.where(time > step_time, 1e-4 + 1e-3 * np.exp(-(time - step_time) / 20e-9), 0.0)
    return without, with_step


def test_load_step_finds_ringing():
    without, with_step = ramp_tables(3e-6, 0.5e-6, 1.0)
    ratios, ramp, trip = stability.load_step(without, with_step, 0.5e-6)
    assert ratios["sense_drain"] == pytest.approx(damped_extreme(2e6, 0.25e-6), rel=0.1)
    assert ratios["i_load"] < 0.01
    assert trip == pytest.approx(3e-6, abs=2e-9)
    assert ramp == pytest.approx(0.075, rel=1e-3)


def test_load_step_without_trip_fails():
    without, with_step = ramp_tables(5e-6, 0.5e-6, 1.0)
    with pytest.raises(stability.StabilityError):
        stability.load_step(without, with_step, 0.5e-6)


def test_load_step_time_stays_before_the_trip():
    without, _ = ramp_tables(3e-6, 0.5e-6, 1.0)
    assert stability.load_step_time(without, 0.15) == pytest.approx(1e-6, abs=2e-9)
    latest = 3e-6 - stability.LOAD_BEFORE_TRIP - stability.LOAD_LEAST_WINDOW
    assert stability.load_step_time(without, 0.44) == pytest.approx(latest, abs=2e-9)
    assert stability.load_step_time(without, 0.0) == pytest.approx(stability.RUN_AT + stability.LOAD_EARLIEST)


CMP = """.subckt cmp vdd vss v_ramp i_thr i_load i_cmp run out
xsense1 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18
xcas i_load cas_gate sense_drain vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
xrcas cas_gate cas_gate rep_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xgain gain_out i_load vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35
xclamp vss gain_out i_load i_load sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
xcgain gain_out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cmp
"""


def test_comparator_break_opens_the_clamp_loop():
    copy = stability.cmp_loop(CMP)
    assert "xclamp clamp_drain clamp_gate i_load i_load" in copy
    assert "xgain gain_out i_load vdd vdd" in copy
    assert "xsense1 sense_channel v_ramp vss vss" in copy
    assert "xcas i_load cas_gate sense_drain vss" in copy
    assert "xrcas cas_gate cas_gate rep_mid vss" in copy
    assert copy.splitlines()[0].endswith("out gain_out clamp_gate sense_drain sense_channel clamp_drain")


def test_comparator_break_without_loop_fails():
    with pytest.raises(stability.StabilityError, match="gain_out"):
        stability.cmp_loop(CMP.replace("xclamp vss gain_out", "xclamp vss vdd"))
    with pytest.raises(stability.StabilityError):
        stability.cmp_loop(CMP.replace("v_ramp vss vss", "vss vss vss"))


def test_breaks_cover_every_loop():
    lines = stability.tian_breaks().splitlines()
    assert "vref_break vgp_mirror vgp dc 0 ac 0" in lines
    assert "vclamp_break clamp_gate gain_out dc 0 ac 0" in lines
    assert "iclamp_break 0 gain_out dc 0 ac 0" in lines
    assert len(lines) == 2 * len(stability.LOOP_NODES)
