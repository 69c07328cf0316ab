import importlib.util
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import conv_measure, ngspice_batch  # noqa: E402
from model import therm_model as tm  # noqa: E402

# benches/model.py shares its name with the model package, so it is loaded by path
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


class AgreeError(Exception):
    pass


def top_netlist():
    """cells/therm.spice without its includes, which signoff's netlist replaces."""
    lines = (ROOT / "cells" / "therm.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def ratio_error(model, circuit):
    """Model ratio against the whole circuit's, in percent of the latter."""
    if not (model > 0 and circuit > 0):
        raise AgreeError(f"ratios must be positive: model {model!r}, circuit {circuit!r}")
    return 100 * abs(model - circuit) / circuit


def conversion_deck(header, netlist, deck=None):
    """benches/conv.sp with the blocks from signoff's netlist and the logic from this tree's build."""
    if deck is None:
        deck = (ROOT / "benches" / "conv.sp").read_text()
    logic = (ROOT / "benches" / "logic_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    replacements = {
        ".include cells/therm.spice": f".include {header}\n.include {netlist}\n{top_netlist()}",
        ".include benches/logic_cosim.spice": logic,
        ".include benches/whole_chip.spice": f".include {ROOT / 'benches' / 'whole_chip.spice'}",
    }
    for old, new in replacements.items():
        if deck.count(old) != 1:
            raise AgreeError(f"benches/conv.sp does not hold '{old}' exactly once")
        deck = deck.replace(old, new)
    return deck


# lines of the conversion's log that mean it did not do its job
FAILURES = ("timestep too small", "fatal", "behind vtime")


def run_conversion(deck, directory):
    Path(directory, "whole.dat").unlink(missing_ok=True)
    ngspice_batch.run(deck, directory, "conversion", AgreeError, FAILURES, error_lines=False)
    return conv_measure.measure_conversion(conv_measure.read_table(Path(directory) / "whole.dat"))


def model_ratio(env):
    """The model's ratio at the corner's own temperature and supply, from its own block runs."""
    key = (env["temp"], env["vdd"])
    operating, pulses = bench.simulate_blocks(env, [key], {key})
    ring_log = bench.run_ngspice(bench.ring_deck(env["header"], env["netlist"], [key]), env["directory"], "ring")
    rings = bench.read_lines(ring_log, "ring")
    bench.require(rings, [key], "ring")
    point = bench.ramp_point(key, operating[key][1], pulses[key])
    t_run, t_out = pulses[key][:2]
    pulse = tm.t_pulse(point)
    return tm.ratio(pulse, rings[key][0] / 6), pulse, t_out - t_run, 100 * (point.i_ramp / operating[key][0] - 1)


def main():
    env = bench.environment()
    directory = env["directory"]
    Path(directory, ".spiceinit").write_text(bench.SPICEINIT)

    ratio, pulse, block_pulse, current_shift = model_ratio(env)
    circuit = run_conversion(conversion_deck(env["header"], env["netlist"]), directory)
    error = ratio_error(ratio, circuit["ratio"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "ratio_error_pct": error,
        "model_ratio": ratio,
        "circuit_ratio": circuit["ratio"],
        "model_pulse_us": pulse * 1e6,
        "block_pulse_us": block_pulse * 1e6,
        "ramp_current_shift_pct": current_shift,
        "circuit_pulse_us": circuit["pulse_us"],
        "circuit_count_error": circuit["count_error"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"agree: {usage.ru_utime + usage.ru_stime:.0f} CPU s in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AgreeError, bench.BenchError, tm.ModelError, conv_measure.MeasureError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
