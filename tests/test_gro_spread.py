import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "gro_spread.sp"
VDD = 1.8
EDGE = 20e-12


def stub(delays, periods=20, start=2e-9):
    """A ring whose stage delays are given as {node: (rise, fall)}, with edges of EDGE."""
    order = [("b", "fall"), ("c", "rise"), ("a", "fall"), ("b", "rise"), ("c", "fall"), ("a", "rise")]
    edges = {"a": [(start, "rise")], "b": [], "c": []}
    now = start
    for _ in range(periods):
        for node, sense in order:
            rise, fall = delays[node]
            now += rise if sense == "rise" else fall
            edges[node].append((now, sense))
    lines = []
    for node, initial in (("a", 0.0), ("b", VDD), ("c", VDD)):
        points = [(0.0, initial)]
        for when, sense in edges[node]:
            low, high = (0.0, VDD) if sense == "rise" else (VDD, 0.0)
            points += [(when - EDGE / 2, low), (when + EDGE / 2, high)]
        text = " ".join(f"{time:.6e} {value}" for time, value in points)
        lines.append(f"v{node} {node} vss pwl({text})")
    return "\n".join(lines)


def run(tmp_path, delays, periods=20):
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = "\n".join([
        "gro_spread measurement on a stub ring",
        f".param vdd={VDD}",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        ".subckt ring_stub vss",
        stub(delays, periods),
        ".ends",
        "xdut vss ring_stub",
        control,
        ".end",
        "",
    ])
    (tmp_path / "stub.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "stub.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)}
    return figures, output


def test_known_delays(tmp_path):
    figures, _ = run(tmp_path, {"a": (500e-12, 500e-12), "b": (600e-12, 600e-12), "c": (700e-12, 700e-12)})
    assert figures["delay_a_ps"] == pytest.approx(500, abs=1)
    assert figures["delay_b_ps"] == pytest.approx(600, abs=1)
    assert figures["delay_c_ps"] == pytest.approx(700, abs=1)
    assert figures["period_ns"] == pytest.approx(3.6, abs=0.01)
    assert figures["spread_pct"] == pytest.approx(200 / 600 * 100, abs=0.2)


def test_both_edges_are_averaged(tmp_path):
    figures, _ = run(tmp_path, {"a": (500e-12, 500e-12), "b": (400e-12, 800e-12), "c": (500e-12, 500e-12)})
    assert figures["delay_b_ps"] == pytest.approx(600, abs=1)
    assert figures["spread_pct"] == pytest.approx(100 / (1600 / 3) * 100, abs=0.2)


def test_slowest_stage_in_either_place(tmp_path):
    first, _ = run(tmp_path, {"a": (900e-12, 900e-12), "b": (600e-12, 600e-12), "c": (600e-12, 600e-12)})
    last, _ = run(tmp_path, {"a": (600e-12, 600e-12), "b": (600e-12, 600e-12), "c": (900e-12, 900e-12)})
    assert first["spread_pct"] == pytest.approx(300 / 700 * 100, abs=0.2)
    assert last["spread_pct"] == pytest.approx(first["spread_pct"], abs=0.01)
    assert first["delay_a_ps"] > first["delay_c_ps"] and last["delay_c_ps"] > last["delay_a_ps"]


def test_stopped_ring_prints_no_figures(tmp_path):
    figures, output = run(tmp_path, {"a": (500e-12, 500e-12), "b": (500e-12, 500e-12), "c": (500e-12, 500e-12)},
                          periods=8)
    assert "spread_pct" not in figures
    assert "delay_a_ps" not in figures
