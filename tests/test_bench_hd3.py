import math
import re

import numpy as np
import pytest

import benchdeck
from truslew import predict, sizing, spice

FUNDAMENTAL_HZ = 100e3
LIMIT_DBC = -60.0
READ_DB = 0.1

# second simulations at tt
FOURIER_DB = 1.0
RESOLUTION_DB = 0.5
FLOOR_BELOW_DB = 30.0
RSHUNT_DB = 0.01

# the laws against the bench above 100 kHz, where the pair term grows (DR8)
PAIR_LAW_DB = 3.0
PAIR_HZ = (500e3, 700e3)


fft = benchdeck.bench_script("fft")


def body(fundamental=None, step=None, settling=None, after_run=""):
    """The hd3 bench's netlist, with its tone, largest step or settling time changed."""
    text = benchdeck.bench_body("hd3")
    changes = []
    if fundamental is not None:
        changes.append((r"^\.param fin=\S+", f".param fin={fundamental:g}"))
    if step is not None:
        changes.append((r"^(\.tran \S+ \S+ \S+) \S+$", rf"\g<1> {step}"))
    if settling is not None:
        changes.append((r"settled=\{2\*period\}", f"settled={{{settling}*period}}"))
    if after_run:
        changes.append((r"^run$", "run\n" + after_run))
    for pattern, replacement in changes:
        text, found = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
        assert found == 1, f"{pattern!r} not found in the hd3 bench"
    return text


def hd3_run(folder, cell, corner=None, options=benchdeck.OPTIONS, **changes):
    """Figures of fft.py on the record of one bench run, and the run's log."""
    log = spice.run_deck(folder, "hd3", benchdeck.deck("hd3", cell, corner, options=options, body=body(**changes)))
    return fft.figures(folder), log


# synthetic OTAs whose OUT plays a tone with known harmonics, whatever its inputs do
def tone(hd2_dbc=None, hd3_dbc=None, amplitude=1.0, fundamental=FUNDAMENTAL_HZ):
    lines = [".subckt ota INP INN OUT IBIAS VDD VSS", "RBIAS VDD IBIAS 10k",
             f"VFUNDAMENTAL OUT second sin(1.65 {amplitude} {fundamental:g})"]
    second = f"{amplitude * 10 ** (hd2_dbc / 20):.9g}" if hd2_dbc is not None else "0"
    third = f"{amplitude * 10 ** (hd3_dbc / 20):.9g}" if hd3_dbc is not None else "0"
    lines += [f"VSECOND second third sin(0 {second} {2 * fundamental:g})",
              f"VTHIRD third VSS sin(0 {third} {3 * fundamental:g})", ".ends"]
    return "\n".join(lines)


@pytest.mark.parametrize("hd3", [-59.9, -60.1])
def test_bench_reads_a_known_third_harmonic(tmp_path, hd3):
    figures, _ = hd3_run(tmp_path, tone(hd2_dbc=-50.0, hd3_dbc=hd3))
    assert abs(figures["hd3_dbc"] - hd3) < READ_DB
    assert (figures["hd3_dbc"] > LIMIT_DBC) is (hd3 > LIMIT_DBC)
    assert abs(figures["hd2_dbc"] + 50.0) < READ_DB
    assert figures["e_out_v"] == pytest.approx(1.0, rel=1e-3)


def test_bench_keeps_the_second_harmonic_out_of_the_third(tmp_path):
    figures, _ = hd3_run(tmp_path, tone(hd2_dbc=-40.0))
    assert abs(figures["hd2_dbc"] + 40.0) < READ_DB
    assert figures["hd3_dbc"] < -120


def test_bench_record_holds_whole_periods_at_another_tone(tmp_path):
    figures, _ = hd3_run(tmp_path, tone(hd3_dbc=-70.0, fundamental=500e3), fundamental=500e3)
    assert abs(figures["hd3_dbc"] + 70.0) < READ_DB


# second simulation at tt
FOURIER_LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s*$")


def fourier_harmonics(log):
    """Magnitude of each harmonic from ngspice's fourier table of v(out)."""
    found = {}
    inside = False
    for line in log.splitlines():
        if line.strip().lower().startswith("fourier analysis for v(out)"):
            inside = True
        elif inside:
            match = FOURIER_LINE.match(line)
            if match:
                found[int(match.group(1))] = float(match.group(3))
    if 1 not in found or 3 not in found:
        pytest.fail("ngspice printed no fourier table for v(out)")
    return found


def floor_dbc(folder, periods=8):
    """Median level of the record's bins between the harmonics, against the fundamental."""
    _, _, values = fft.read(folder)
    spectrum = np.abs(np.fft.rfft(values - values.mean()))
    between = [index for index in range(periods + 1, 10 * periods) if index % periods]
    return 20 * math.log10(np.median(spectrum[between]) / spectrum[periods])


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hd3_tt")
    figures, log = hd3_run(folder, benchdeck.ota_cell(), benchdeck.corner("tt"),
                           after_run="set fourgridsize=2048\nfourier $&fin v(out)")
    return folder, figures, log


def test_hd3_agrees_with_ngspice_fourier_at_tt(tt_run):
    _, figures, log = tt_run
    harmonics = fourier_harmonics(log)
    fourier = 20 * math.log10(harmonics[3] / harmonics[1])
    print(f"hd3_dbc bench {figures['hd3_dbc']:.3f} fourier {fourier:.3f}, "
          f"e_out_v bench {figures['e_out_v']:.5f} fourier {harmonics[1]:.5f}")
    assert abs(figures["hd3_dbc"] - fourier) < FOURIER_DB
    assert figures["e_out_v"] == pytest.approx(harmonics[1], rel=0.01)


def test_numerical_floor_lies_far_below_hd3_at_tt(tt_run):
    folder, figures, _ = tt_run
    floor = floor_dbc(folder)
    print(f"floor {floor:.1f} dBc, hd3_dbc {figures['hd3_dbc']:.2f}")
    assert floor < figures["hd3_dbc"] - FLOOR_BELOW_DB


@pytest.mark.parametrize("change", [{"step": "5n"}, {"settling": 4}], ids=["half_step", "double_settling"])
def test_finer_run_moves_hd3_little_at_tt(tmp_path, tt_run, change):
    _, figures, _ = tt_run
    finer, _ = hd3_run(tmp_path, benchdeck.ota_cell(), benchdeck.corner("tt"), **change)
    print(f"{change}: hd3_dbc {finer['hd3_dbc']:.4f} against {figures['hd3_dbc']:.4f}")
    assert abs(finer["hd3_dbc"] - figures["hd3_dbc"]) < RESOLUTION_DB


def test_rshunt_moves_hd3_little_at_tt(tmp_path, tt_run):
    _, figures, _ = tt_run
    bare, _ = hd3_run(tmp_path, benchdeck.ota_cell(), benchdeck.corner("tt"), options="")
    print(f"hd3_dbc {figures['hd3_dbc']:.4f} with rshunt, {bare['hd3_dbc']:.4f} without")
    assert abs(bare["hd3_dbc"] - figures["hd3_dbc"]) < RSHUNT_DB


# The pair law is held to the bench at the amplitude that the bench reached,
# because above the closed loop's bandwidth the output falls short of 1 V.
@pytest.fixture(scope="module")
def tone_at_tt(tmp_path_factory):
    found = {}

    def run(frequency):
        if frequency not in found:
            folder = tmp_path_factory.mktemp(f"hd3_{frequency / 1e3:g}k")
            found[frequency], _ = hd3_run(folder, benchdeck.ota_cell(), benchdeck.corner("tt"), fundamental=frequency)
        return found[frequency]

    return run


@pytest.mark.parametrize("term", ["pair", "total"])
@pytest.mark.parametrize("frequency", PAIR_HZ, ids=[f"{hz / 1e3:g}k" for hz in PAIR_HZ])
def test_hd3_law_against_the_bench_at_tt(root, models, spec, own_case, tone_at_tt, frequency, term):
    figures = tone_at_tt(frequency)
    corner = spec.corner("tt")
    model = predict.CornerModel(sizing.load("design/ota/sizing.toml"), models, corner)
    rz_ohm, cc_farad = model.passive_values(model.design.rz, model.design.cc)
    terms = predict.hd3_terms(model.devices, model.op, rz_ohm, cc_farad, corner.vdd, model.vcm,
                              frequency=frequency, amplitude=figures["e_out_v"])
    terms["total"] = terms["pair"] + terms["stage"]
    law = {name: 20 * math.log10(terms[name]) for name in ("pair", "stage", "total")}
    message = (f"at {frequency / 1e3:g} kHz and {figures['e_out_v']:.3f} V the {term} law gives {law[term]:.2f} dBc "
               f"(pair {law['pair']:.2f}, second stage {law['stage']:.2f}) and the bench {figures['hd3_dbc']:.2f} dBc")
    print(message)
    own_case(f"hd3-{term}-law-{frequency / 1e3:g}k", abs(law[term] - figures["hd3_dbc"]) <= PAIR_LAW_DB, message)
