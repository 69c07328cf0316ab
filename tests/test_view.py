import importlib.util
import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import therm_model as tm  # noqa: E402
from model import view_pulse  # noqa: E402

_spec = importlib.util.spec_from_file_location("logic_run", ROOT / "tests" / "logic" / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)


def counts_at(temperature, scale=1.0, phase=0.0):
    return tm.counts(view_pulse.pulse_at(temperature) * scale, view_pulse.stage_delay(), phase)


# generated package

def test_package_matches_a_fresh_run_of_its_generator():
    assert view_pulse.PACKAGE.read_text() == view_pulse.render()


def test_package_says_it_is_generated_and_names_its_generator():
    first = view_pulse.PACKAGE.read_text().splitlines()[0]
    assert "generated" in first and "model/view_pulse.py" in first


def test_package_table_covers_its_range_in_whole_degrees():
    text = view_pulse.PACKAGE.read_text()
    points = [float(value) for value in re.findall(r"^\s+\d+: return (\S+);", text, re.MULTILINE)]
    assert len(points) == 166
    assert f"PULSE_POINTS  = {len(points)};" in text
    assert points[67] == pytest.approx(view_pulse.pulse_at(27.0) * 1e9, abs=1e-6)
    assert all(colder > hotter for colder, hotter in zip(points, points[1:]))


# pulse of the view

def test_pulse_at_the_trim_points_is_the_trim_ratio_of_the_window():
    assert view_pulse.pulse_at(0.0) == pytest.approx(0.645695 * 4e-6, rel=1e-9)
    assert view_pulse.pulse_at(70.0) == pytest.approx(0.38375 * 4e-6, rel=1e-9)


def test_pulse_at_27_c_is_the_typical_conversion():
    # the conv bench's ratio at tt is 0.53147
    assert view_pulse.pulse_at(27.0) / tm.WINDOW == pytest.approx(0.532048, abs=1e-6)


@pytest.mark.parametrize("temperature", [-40.0, -20.0, 0.0, 27.0, 63.5, 85.0, 125.0])
def test_trim_reads_the_pulse_back(temperature):
    trim = view_pulse.typical_trim()
    assert trim.temperature(view_pulse.pulse_at(temperature) / tm.WINDOW) == pytest.approx(temperature, abs=1e-9)


def test_pulse_follows_the_correction():
    # without the correction the reading at 85 C would be linear in the ratio
    trim = view_pulse.typical_trim()
    flat = replace(trim, k2=0.0)
    assert view_pulse.pulse_at(85.0, flat) / tm.WINDOW == pytest.approx(0.645695 - 0.261945 * 85 / 70, rel=1e-9)
    assert abs(view_pulse.pulse_at(85.0, flat) - view_pulse.pulse_at(85.0)) > 10e-9


def test_interpolation_between_whole_degrees_stays_well_inside_a_count():
    trim = view_pulse.typical_trim()
    worst = 0.0
    for index in range(view_pulse.COLDEST, view_pulse.HOTTEST):
        middle = 0.5 * (view_pulse.pulse_at(index) + view_pulse.pulse_at(index + 1))
        worst = max(worst, abs(trim.temperature(middle / tm.WINDOW) - (index + 0.5)))
    assert 0 < worst < 0.004


def test_pulse_out_of_the_trim_range_fails():
    with pytest.raises(tm.ModelError):
        view_pulse.pulse_at(-80.0)
    with pytest.raises(tm.ModelError):
        view_pulse.pulse_at(float("nan"))


def test_stage_delay_is_the_typical_speed_count():
    assert view_pulse.stage_delay() == pytest.approx(4e-6 / 7436, rel=1e-12)


# read-back in the logic bench

@pytest.mark.parametrize("temperature", [-20.0, 27.0, 85.0])
@pytest.mark.parametrize("phase", tm.PHASES)
def test_counts_of_the_set_temperature_read_back(temperature, phase):
    sense, window = counts_at(temperature, phase=phase)
    read, allowance, within = run.read_back(temperature, sense, window)
    assert within
    assert 0.02 < allowance < 0.1


def test_swapped_counts_miss():
    sense, window = counts_at(27.0)
    assert not run.read_back(27.0, window, sense)[2]


def test_doubled_pulse_misses():
    sense, window = counts_at(27.0, scale=2.0)
    assert not run.read_back(27.0, sense, window)[2]


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_a_pulse_a_few_tenths_off_misses_in_both_directions(offset):
    sense, window = counts_at(27.0 + offset)
    assert not run.read_back(27.0, sense, window)[2]


def test_allowance_is_one_count_of_each_gate():
    trim = view_pulse.typical_trim()
    read, allowance, _ = run.read_back(27.0, 3957, 7436)
    sense_step = trim.temperature(3957 / 7436) - trim.temperature(3958 / 7436)
    window_step = trim.temperature(3957 / 7437) - trim.temperature(3957 / 7436)
    assert read == pytest.approx(26.9759, abs=1e-4)
    assert allowance == pytest.approx(sense_step + window_step, rel=1e-9)


def test_readings_are_parsed():
    output = "reading -20.000 5567 7436\nreading 85.000 2514 7436\nreadings = 2\nfailures = 0\n"
    assert run.readings_of(output) == [(-20.0, 5567, 7436), (85.0, 2514, 7436)]


@pytest.mark.parametrize("output", [
    "readings = 0\n",
    "failures = 0\n",
    "reading -20.000 5567 7436\nreadings = 2\n",
    "reading -20.000 55x7 7436\nreadings = 1\n",
    "reading -20.000 5567\nreadings = 1\n",
    "reading -20.000 5567 7436\nreadings = 1\nreadings = 1\n",
])
def test_missing_or_garbled_readings_fail(output):
    with pytest.raises(ValueError):
        run.readings_of(output)


def test_a_zero_count_fails():
    with pytest.raises(tm.ModelError):
        run.read_back(27.0, 0, 7436)


def test_misses_are_counted():
    sense, window = counts_at(27.0)
    assert run.reading_misses([(27.0, sense, window), (-20.0, sense, window), (85.0, window, sense)]) == 2


# pins of the view against the datasheet's

def view_pins():
    text = (ROOT / "rtl" / "therm_behavioural.sv").read_text()
    header = re.search(r"^module therm #\(.*?\) \((.*?)\);", text, re.MULTILINE | re.DOTALL)
    assert header, "no module therm in the view"
    pins = {}
    for line in header.group(1).splitlines():
        match = re.fullmatch(r"\s*(input|output)\s+(?:wire|logic)\s*(\[\d+:0\])?\s*(\w+),?\s*", line)
        if line.strip():
            assert match, f"garbled port line {line!r}"
            pins[match.group(3) + (match.group(2) or "")] = match.group(1)
    return pins


def datasheet_pins():
    text = (ROOT / "doc" / "datasheet.rst").read_text()
    table = text.split(".. list-table:: Pins", 1)[1].split("\nOperating conditions\n", 1)[0]
    rows = re.findall(r"^   \* - (.+)\n     - (\w+)", table, re.MULTILINE)
    assert rows[0] == ("Pin", "Direction")
    pins = {}
    for names, direction in rows[1:]:
        for name in names.split(", "):
            pins[name] = direction
    return pins


def test_view_has_the_datasheet_pins():
    sheet = datasheet_pins()
    assert len(sheet) == 14
    kinds = {"supply": "input", "input": "input", "output": "output"}
    assert view_pins() == {name: kinds[direction] for name, direction in sheet.items()}
