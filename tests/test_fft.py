import math
import subprocess
import sys

import numpy as np
import pytest

import benchdeck

fft = benchdeck.bench_script("fft")

SCRIPT = benchdeck.ROOT / "benches" / "fft.py"
FUNDAMENTAL_HZ = 100e3
READ_DB = 0.1


def record(folder, hd2_dbc=None, hd3_dbc=None, periods=8, per_period=512, amplitude=1.0, offset=1.65,
           fundamental=FUNDAMENTAL_HZ):
    """A record and its tone as the hd3 bench writes them, with harmonics of known level and phase."""
    count = round(periods * per_period)
    times = 20e-6 + np.arange(count) / (per_period * fundamental)
    phase = 2 * math.pi * fundamental * times
    values = offset + amplitude * np.sin(phase)
    if hd2_dbc is not None:
        values += amplitude * 10 ** (hd2_dbc / 20) * np.cos(2 * phase + 0.3)
    if hd3_dbc is not None:
        values += amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * phase - 1.1)
    lines = [" time v(out)"] + [f" {time:.15e} {value:.15e}" for time, value in zip(times, values)]
    (folder / fft.RECORD).write_text("\n".join(lines) + "\n")
    (folder / fft.TONE).write_text(f"fundamental_hz {fundamental:g}\n")
    return folder


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=60, env=environment)


# known third harmonic next to the limit
@pytest.mark.parametrize("hd3", [-59.9, -60.1])
def test_third_harmonic_next_to_the_limit(tmp_path, hd3):
    figures = fft.figures(record(tmp_path, hd2_dbc=-55.0, hd3_dbc=hd3))
    assert abs(figures["hd3_dbc"] - hd3) < READ_DB
    assert (figures["hd3_dbc"] > -60) is (hd3 > -60)
    assert figures["e_out_v"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("hd2, hd3", [(-50.0, -70.0), (-70.0, -50.0)])
def test_each_harmonic_in_its_own_bin(tmp_path, hd2, hd3):
    figures = fft.figures(record(tmp_path, hd2_dbc=hd2, hd3_dbc=hd3))
    assert abs(figures["hd2_dbc"] - hd2) < READ_DB
    assert abs(figures["hd3_dbc"] - hd3) < READ_DB


def test_second_harmonic_alone_leaves_the_third_far_below(tmp_path):
    figures = fft.figures(record(tmp_path, hd2_dbc=-40.0))
    assert abs(figures["hd2_dbc"] + 40.0) < READ_DB
    assert figures["hd3_dbc"] < -200


def test_amplitude_is_the_peak_of_the_fundamental(tmp_path):
    figures = fft.figures(record(tmp_path, hd3_dbc=-70.0, amplitude=0.9))
    assert figures["e_out_v"] == pytest.approx(0.9, rel=1e-6)
    assert abs(figures["hd3_dbc"] + 70.0) < READ_DB


# records that must be refused
def rewrite(path, change):
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")


def test_non_integer_number_of_periods_fails(tmp_path):
    with pytest.raises(fft.RecordError, match="not a whole number"):
        fft.figures(record(tmp_path, hd3_dbc=-60.0, periods=8.25))


def test_record_cut_short_by_one_sample_fails(tmp_path):
    record(tmp_path, hd3_dbc=-60.0)
    rewrite(tmp_path / fft.RECORD, lambda lines: lines[:-1])
    with pytest.raises(fft.RecordError, match="not a whole number"):
        fft.figures(tmp_path)


def test_tone_that_does_not_match_the_record_fails(tmp_path):
    record(tmp_path, hd3_dbc=-60.0)
    (tmp_path / fft.TONE).write_text("fundamental_hz 101000\n")
    with pytest.raises(fft.RecordError, match="not a whole number"):
        fft.figures(tmp_path)


def test_too_few_samples_per_period_fails(tmp_path):
    with pytest.raises(fft.RecordError, match="samples per period"):
        fft.figures(record(tmp_path, hd3_dbc=-60.0, per_period=16))


def test_uneven_samples_fail(tmp_path):
    record(tmp_path, hd3_dbc=-60.0)

    def nudge(lines):
        time, value = lines[100].split()
        return lines[:100] + [f" {float(time) * (1 + 1e-4):.15e} {value}"] + lines[101:]

    rewrite(tmp_path / fft.RECORD, nudge)
    with pytest.raises(fft.RecordError, match="evenly spaced"):
        fft.figures(tmp_path)


def test_output_without_a_fundamental_fails(tmp_path):
    with pytest.raises(fft.RecordError, match="no output at the fundamental"):
        fft.figures(record(tmp_path, amplitude=0.0))


@pytest.mark.parametrize("name, message", [(fft.RECORD, "ngspice wrote no output"), (fft.TONE, "no tone")])
def test_missing_file_fails(tmp_path, name, message):
    record(tmp_path, hd3_dbc=-60.0)
    (tmp_path / name).unlink()
    with pytest.raises(fft.RecordError, match=message):
        fft.figures(tmp_path)


GARBLED_RECORDS = {
    "no_header": (lambda lines: lines[1:], "missing from the header"),
    "other_column": (lambda lines: [" time v(inn)"] + lines[1:], "missing from the header"),
    "nan": (lambda lines: lines[:50] + [" 2.1e-05 nan"] + lines[51:], "not finite"),
    "extra_field": (lambda lines: lines[:50] + [" 2.1e-05 1.6 1.7"] + lines[51:], "fields under a header"),
    "letter_in_value": (lambda lines: lines[:50] + [" 2.1e-05 1.6O"] + lines[51:], "not a number"),
    "no_rows": (lambda lines: lines[:1], "no data rows"),
    "one_row": (lambda lines: lines[:2], "too few"),
}


@pytest.mark.parametrize("name", GARBLED_RECORDS)
def test_garbled_record_fails(tmp_path, name):
    change, message = GARBLED_RECORDS[name]
    record(tmp_path, hd3_dbc=-60.0)
    rewrite(tmp_path / fft.RECORD, change)
    with pytest.raises(fft.RecordError, match=message):
        fft.figures(tmp_path)


GARBLED_TONES = {
    "other_name": ("fundamental 100000", "fundamental_hz"),
    "garbled": ("fundamental_hz 1e5x", "not a number"),
    "negative": ("fundamental_hz -1e5", "not positive"),
    "empty": ("", "fundamental_hz"),
}


@pytest.mark.parametrize("name", GARBLED_TONES)
def test_garbled_tone_fails(tmp_path, name):
    text, message = GARBLED_TONES[name]
    record(tmp_path, hd3_dbc=-60.0)
    (tmp_path / fft.TONE).write_text(text + "\n")
    with pytest.raises(fft.RecordError, match=message):
        fft.figures(tmp_path)


@pytest.mark.parametrize("name", [fft.RECORD, fft.TONE])
def test_binary_file_fails(tmp_path, name):
    record(tmp_path, hd3_dbc=-60.0)
    (tmp_path / name).write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(fft.RecordError, match="not a text file"):
        fft.figures(tmp_path)


# the script as sign-off runs it
def test_script_prints_the_figures_from_the_run_folder(tmp_path):
    record(tmp_path, hd2_dbc=-65.0, hd3_dbc=-75.0)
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
    record(tmp_path, hd3_dbc=-60.0, periods=7.5)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not a whole number" in result.stderr
    assert result.stdout == ""
