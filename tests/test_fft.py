import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "fft.py"
FUNDAMENTAL_HZ = 100e3
READ_DB = 0.1


def load():
    specification = importlib.util.spec_from_file_location("fft", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


fft = load()


def record(path, hd2_dbc=None, hd3_dbc=None, periods=8, per_period=512, amplitude=1.0, offset=1.65,
           fundamental=FUNDAMENTAL_HZ, header="time v(out)"):
    """A record as the hd3 bench writes it, with harmonics of known level and phase."""
    count = round(periods * per_period)
    times = 20e-6 + np.arange(count) / (per_period * fundamental)
    phase = 2 * math.pi * fundamental * times
    values = offset + amplitude * np.sin(phase)
    if hd2_dbc is not None:
        values += amplitude * 10 ** (hd2_dbc / 20) * np.cos(2 * phase + 0.3)
    if hd3_dbc is not None:
        values += amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * phase - 1.1)
    lines = [f"fundamental_hz {fundamental:g}", f" {header}"]
    lines += [f" {time:.15e} {value:.15e}" for time, value in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=60, env=environment)


# known third harmonic next to the limit
@pytest.mark.parametrize("hd3", [-59.9, -60.1])
def test_third_harmonic_next_to_the_limit(tmp_path, hd3):
    figures = fft.figures(record(tmp_path / "hd3.dat", hd2_dbc=-55.0, hd3_dbc=hd3))
    assert abs(figures["hd3_dbc"] - hd3) < READ_DB
    assert (figures["hd3_dbc"] > -60) is (hd3 > -60)
    assert figures["e_out_v"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("hd2, hd3", [(-50.0, -70.0), (-70.0, -50.0)])
def test_each_harmonic_in_its_own_bin(tmp_path, hd2, hd3):
    figures = fft.figures(record(tmp_path / "hd3.dat", hd2_dbc=hd2, hd3_dbc=hd3))
    assert abs(figures["hd2_dbc"] - hd2) < READ_DB
    assert abs(figures["hd3_dbc"] - hd3) < READ_DB


def test_second_harmonic_alone_leaves_the_third_far_below(tmp_path):
    figures = fft.figures(record(tmp_path / "hd3.dat", hd2_dbc=-40.0))
    assert abs(figures["hd2_dbc"] + 40.0) < READ_DB
    assert figures["hd3_dbc"] < -200


def test_amplitude_is_the_peak_of_the_fundamental(tmp_path):
    figures = fft.figures(record(tmp_path / "hd3.dat", hd3_dbc=-70.0, amplitude=0.9))
    assert figures["e_out_v"] == pytest.approx(0.9, rel=1e-6)
    assert abs(figures["hd3_dbc"] + 70.0) < READ_DB


# records that must be refused
def test_non_integer_number_of_periods_fails(tmp_path):
    path = record(tmp_path / "hd3.dat", hd3_dbc=-60.0, periods=8.25)
    with pytest.raises(fft.RecordError, match="not a whole number"):
        fft.figures(path)


def test_record_cut_short_by_one_sample_fails(tmp_path):
    path = record(tmp_path / "hd3.dat", hd3_dbc=-60.0)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(fft.RecordError, match="not a whole number"):
        fft.figures(path)


def test_too_few_samples_per_period_fails(tmp_path):
    path = record(tmp_path / "hd3.dat", hd3_dbc=-60.0, per_period=16)
    with pytest.raises(fft.RecordError, match="samples per period"):
        fft.figures(path)


def test_uneven_samples_fail(tmp_path):
    path = record(tmp_path / "hd3.dat", hd3_dbc=-60.0)
    lines = path.read_text().splitlines()
    time, value = lines[100].split()
    lines[100] = f" {float(time) * (1 + 1e-4):.15e} {value}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fft.RecordError, match="evenly spaced"):
        fft.figures(path)


def test_output_without_a_fundamental_fails(tmp_path):
    path = record(tmp_path / "hd3.dat", amplitude=0.0)
    with pytest.raises(fft.RecordError, match="no output at the fundamental"):
        fft.figures(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(fft.RecordError, match="no record"):
        fft.figures(tmp_path / "hd3.dat")


@pytest.mark.parametrize("damage, message", [
    (lambda lines: ["fundamental 100000"] + lines[1:], "fundamental_hz"),
    (lambda lines: ["fundamental_hz 1e5x"] + lines[1:], "not a number"),
    (lambda lines: ["fundamental_hz -1e5"] + lines[1:], "not positive"),
    (lambda lines: lines[:1] + lines[2:], "header"),
    (lambda lines: lines[:50] + [" 2.1e-05 nan"] + lines[51:], "not finite"),
    (lambda lines: lines[:50] + [" 2.1e-05 1.6 1.7"] + lines[51:], "fields"),
    (lambda lines: lines[:50] + [" 2.1e-05 1.6O"] + lines[51:], "not a number"),
    (lambda lines: lines[:2], "too short"),
], ids=["no_fundamental", "garbled_fundamental", "negative_fundamental", "no_header", "nan",
        "extra_field", "letter_in_value", "no_rows"])
def test_garbled_record_fails(tmp_path, damage, message):
    path = record(tmp_path / "hd3.dat", hd3_dbc=-60.0)
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(fft.RecordError, match=message):
        fft.figures(path)


def test_binary_record_fails(tmp_path):
    path = tmp_path / "hd3.dat"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(fft.RecordError):
        fft.figures(path)


# the script as sign-off runs it
def test_script_prints_the_figures_from_the_run_folder(tmp_path):
    record(tmp_path / "hd3.dat", hd2_dbc=-65.0, hd3_dbc=-75.0)
    result = run(environment={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"hd3_dbc", "hd2_dbc", "e_out_v"}
    assert abs(float(printed["hd3_dbc"]) + 75.0) < READ_DB
    assert abs(float(printed["hd2_dbc"]) + 65.0) < READ_DB


def test_script_without_a_run_folder_fails():
    result = run(environment={"PATH": ""})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_script_on_a_bad_record_prints_nothing(tmp_path):
    record(tmp_path / "hd3.dat", hd3_dbc=-60.0, periods=7.5)
    result = run(tmp_path / "hd3.dat")
    assert result.returncode != 0
    assert "not a whole number" in result.stderr
    assert result.stdout == ""
