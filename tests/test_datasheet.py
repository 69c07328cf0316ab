import hashlib
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def curves_text(corner="tt", sample=1):
    text = (CASES / "model_curves.csv").read_text()
    return text.replace("\ntt,1,", f"\n{corner},{sample},")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def model_tree(folder, k2="1.5e-4"):
    """Every corner and sample of the model bench, each with the case's curves and worst error 1.12 C."""
    spec = folder / "spec"
    rows = ["row,where,value,unit,netlist"]
    for corner in datasheet.CORNERS:
        for sample in range(1, datasheet.SAMPLES + 1):
            run = spec / "model" / f"{corner}_sample_{sample}"
            write(run / "model_curves.csv", curves_text(corner, sample))
            write(run / "command.log", f"error_c = 1.12\nk2 = {k2}\nresolution_c = 0.07\n")
            rows.append(f"temperature_error,{corner} sample {sample},1.12,C,configured")
    write(spec / "values.csv", "\n".join(rows) + "\n")
    return spec


# model curves

def test_curves_read():
    points = datasheet.read_model_curves(CASES / "model_curves.csv", "tt", 1)
    assert len(points) == 15
    assert points[0] == {"temp_c": -20, "vdd": 1.7, "t_pulse_us": 2.9869, "ratio": 0.74673, "error_c": 0.42}


def test_worst_error_takes_magnitude_in_either_order():
    cold = {"temp_c": -20, "vdd": 1.8, "error_c": 2.0}
    hot = {"temp_c": 85, "vdd": 1.7, "error_c": -3.0}
    assert datasheet.worst_error([cold, hot]) == (-3.0, 85, 1.7)
    assert datasheet.worst_error([hot, cold]) == (-3.0, 85, 1.7)
    assert datasheet.worst_error([dict(cold, error_c=3.5), hot]) == (3.5, -20, 1.8)


def test_worst_error_of_case():
    assert datasheet.worst_error(datasheet.read_model_curves(CASES / "model_curves.csv", "tt", 1)) == (1.12, 85, 1.7)


def test_curves_missing(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_model_curves(tmp_path / "model_curves.csv", "tt", 1)


@pytest.mark.parametrize("old, new, complaint", [
    ("temp_c,vdd", "vdd,temp_c", "header"),
    ("tt,1,27,1.8,2.1000,0.52500,-0.68", "tt,1,27,1.8,2.1000,0.525OO,-0.68", "not a number"),
    ("tt,1,27,1.8,2.1000,0.52500,-0.68", "tt,1,27,1.8,2.1000,nan,-0.68", "finite"),
    ("tt,1,27,1.8,2.1000,0.52500,-0.68", "tt,1,27,1.8,2.1000,0.52500", "fields"),
    ("tt,1,27,1.8,2.1000,0.52500,-0.68", "tt,1,27,1.8,2.1000,-0.52500,-0.68", "positive"),
    ("tt,1,27,1.8,", "ss,1,27,1.8,", "corner ss"),
    ("tt,1,27,1.8,", "tt,2,27,1.8,", "sample 2"),
])
def test_curves_garbled(tmp_path, old, new, complaint):
    text = curves_text()
    assert old in text
    path = write(tmp_path / "model_curves.csv", text.replace(old, new))
    with pytest.raises(DatasheetError, match=complaint):
        datasheet.read_model_curves(path, "tt", 1)


def test_curves_header_only(tmp_path):
    path = write(tmp_path / "model_curves.csv", ",".join(datasheet.MODEL_HEADER) + "\n")
    with pytest.raises(DatasheetError, match="no points"):
        datasheet.read_model_curves(path, "tt", 1)


@pytest.mark.parametrize("dropped, complaint", [(",85,", "does not cover"), (",-20,", "does not cover"), (",1.8,", "supplies")])
def test_curves_short_range(tmp_path, dropped, complaint):
    lines = [line for line in curves_text().splitlines() if dropped not in line]
    path = write(tmp_path / "model_curves.csv", "\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match=complaint):
        datasheet.read_model_curves(path, "tt", 1)


# model runs

def test_model_runs_read(tmp_path):
    runs, k2 = datasheet.read_model_runs(model_tree(tmp_path))
    assert len(runs) == 24
    assert k2 == pytest.approx(1.5e-4)
    assert runs["ff", 8][-1]["error_c"] == pytest.approx(0.98)


def test_model_run_missing(tmp_path):
    spec = model_tree(tmp_path)
    shutil.rmtree(spec / "model" / "ss_sample_5")
    with pytest.raises(DatasheetError, match="ss_sample_5"):
        datasheet.read_model_runs(spec)


def test_model_run_without_row_value(tmp_path):
    spec = model_tree(tmp_path)
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("temperature_error,ff sample 3,1.12,C,configured\n", ""))
    with pytest.raises(DatasheetError, match="ff sample 3"):
        datasheet.read_model_runs(spec)


def test_model_run_curve_against_row(tmp_path):
    spec = model_tree(tmp_path)
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("temperature_error,tt sample 2,1.12,", "temperature_error,tt sample 2,2.24,"))
    with pytest.raises(DatasheetError, match="not the row"):
        datasheet.read_model_runs(spec)


def test_model_values_missing(tmp_path):
    spec = model_tree(tmp_path)
    (spec / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_model_runs(spec)


def test_k2_differs(tmp_path):
    spec = model_tree(tmp_path)
    write(spec / "model" / "ff_sample_8" / "command.log", "k2 = 1.6e-4\n")
    with pytest.raises(DatasheetError, match="k2 differs"):
        datasheet.read_model_runs(spec)


def test_k2_missing(tmp_path):
    spec = model_tree(tmp_path)
    write(spec / "model" / "tt_sample_1" / "command.log", "error_c = 1.12\n")
    with pytest.raises(DatasheetError, match="no k2"):
        datasheet.read_model_runs(spec)


def test_printed_figure_garbled(tmp_path):
    path = write(tmp_path / "command.log", "k2 = 1.5e-4x\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.printed_figures(path)


# sign-off run

def test_speed_counts():
    counts = datasheet.speed_counts(datasheet.read_values(CASES / "values.csv"))
    assert counts == {"tt": 7436, "ss": 5998, "ff": 9048}


def test_speed_count_missing(tmp_path):
    text = (CASES / "values.csv").read_text()
    path = write(tmp_path / "values.csv", "".join(line for line in text.splitlines(True) if not line.startswith("speed_ss")))
    with pytest.raises(DatasheetError, match="speed_ss"):
        datasheet.speed_counts(datasheet.read_values(path))


def test_values_missing(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_values_garbled(tmp_path):
    path = write(tmp_path / "values.csv", (CASES / "values.csv").read_text().replace("7436", "7436.0.1"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(path)


def split_inputs(**changes):
    figures = datasheet.printed_figures(CASES / "power_post.log") | changes
    return figures, datasheet.read_values(CASES / "values.csv")


def test_supply_split_two_parts():
    assert datasheet.supply_split(*split_inputs()) == [("analog blocks, interface cells and ring", 3.5), ("logic", 1.25)]


def test_supply_split_four_parts():
    parts = datasheet.supply_split(*split_inputs(iavg_ring_ua=1.4, iavg_interface_ua=0.3))
    assert [part for part, _ in parts] == ["analog blocks", "interface cells", "ring", "logic"]
    assert [current for _, current in parts] == pytest.approx([1.8, 0.3, 1.4, 1.25])


def test_supply_split_ring_only():
    parts = datasheet.supply_split(*split_inputs(iavg_ring_ua=1.4))
    assert parts == [("analog blocks and interface cells", pytest.approx(2.1)), ("ring", 1.4), ("logic", 1.25)]


@pytest.mark.parametrize("changes, complaint", [
    ({"iavg_logic_ua": 2.5}, "add up"),
    ({"iavg_ua": 9.5}, "not the row"),
    ({"iavg_ring_ua": 3.6}, "outside"),
    ({"iavg_ring_ua": 2.0, "iavg_interface_ua": 2.0}, "more than"),
])
def test_supply_split_inconsistent(changes, complaint):
    with pytest.raises(DatasheetError, match=complaint):
        datasheet.supply_split(*split_inputs(**changes))


def test_supply_split_name_missing():
    figures, values = split_inputs()
    del figures["iavg_logic_ua"]
    with pytest.raises(DatasheetError, match="iavg_logic_ua"):
        datasheet.supply_split(figures, values)


def report_tree(folder):
    bench = write(folder / "benches" / "power.sp", "average supply current\n.end\n")
    digest = hashlib.sha256(bench.read_bytes()).hexdigest()
    write(folder / "run" / "report.json", json.dumps({"verdict": "OPEN", "inputs": {"benches/power.sp": digest}}))
    return folder / "run", bench


def test_run_inputs_match(tmp_path):
    run, _ = report_tree(tmp_path)
    assert datasheet.check_run_inputs(run, tmp_path) == "OPEN"


def test_run_inputs_changed(tmp_path):
    run, bench = report_tree(tmp_path)
    bench.write_text("average supply current, edited\n.end\n")
    with pytest.raises(DatasheetError, match="changed"):
        datasheet.check_run_inputs(run, tmp_path)


def test_run_report_missing(tmp_path):
    with pytest.raises(DatasheetError, match="make signoff"):
        datasheet.check_run_inputs(tmp_path / "run", tmp_path)


def test_run_report_garbled(tmp_path):
    write(tmp_path / "run" / "report.json", '{"verdict": "OPEN"')
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.check_run_inputs(tmp_path / "run", tmp_path)
