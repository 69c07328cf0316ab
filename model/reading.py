import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import conv_measure  # noqa: E402
from model import therm_model as tm  # noqa: E402

TRIM_FIGURES = ("ratio_trim_cold", "ratio_trim_hot", "k2", "one_point_ratio_room", "one_point_slope",
                "one_point_curvature")


def trim_figures(log):
    """The typical part's trim, as the model bench printed it."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in TRIM_FIGURES:
            if match.group(1) in found:
                raise tm.ModelError(f"{match.group(1)} printed twice")
            found[match.group(1)] = tm.finite(float(match.group(2)), match.group(1))
    missing = [name for name in TRIM_FIGURES if name not in found]
    if missing:
        raise tm.ModelError(f"the model run printed no {', '.join(missing)}")
    return found


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} CONVERSION_RUN MODEL_RUN", file=sys.stderr)
        return 2
    try:
        conversion = conv_measure.measure_conversion(conv_measure.read_table(Path(argv[1]) / "whole.dat"))
        trim = trim_figures((Path(argv[2]) / "command.log").read_text())
        temp = tm.read_temperature(conversion["count_sense"], conversion["count_window"],
                                   trim["ratio_trim_cold"], trim["ratio_trim_hot"], trim["k2"])
        one_point = tm.read_temperature_one_point(conversion["count_sense"], conversion["count_window"],
                                                  trim["one_point_ratio_room"], trim["one_point_slope"],
                                                  trim["one_point_curvature"])
    except (conv_measure.MeasureError, tm.ModelError, OSError, ValueError) as error:
        print(f"reading: {error}", file=sys.stderr)
        return 1
    print(f"count_sense = {conversion['count_sense']}")
    print(f"count_window = {conversion['count_window']}")
    print(f"ratio = {conversion['count_sense'] / conversion['count_window']:.6f}")
    print(f"temperature_c = {temp:.2f} (typical part's trim from the model, tt)")
    print(f"temperature_one_point_c = {one_point:.2f} (typical part's one-point trim from the model, tt)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
