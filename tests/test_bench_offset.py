import re

import pytest

import benchdeck
from truslew import spice
from truslew.spice import SpiceError

GAIN = 1e4
LIMIT_MV = 5.0
SEED = 3

# second simulation at tt
FOLLOWER_MV = 1e-3
OPEN_LOOP = 0.01

DEVICE = re.compile(r"^(XM\w+) (?:\S+ ){4}(sg13_hv_[np]mos) ", re.MULTILINE)
DRAW = re.compile(r"^@n\.xdut\.(\w+)\.\w+\[delvto\] = (\S+)\s*$", re.MULTILINE)


# synthetic OTAs of ideal elements
def synthetic(offset_mv):
    """An OTA of gain GAIN with an offset source in series with INP and its output centred on VDD/2."""
    return "\n".join([
        ".subckt ota INP INN OUT IBIAS VDD VSS",
        "rbias IBIAS VDD 100k",
        f"voffset plus INP {offset_mv:g}m",
        f"gin VSS core plus INN {GAIN / 1e3:g}",
        "rcore core VSS 1k",
        "emid mid VSS VDD VSS 0.5",
        "eout OUT mid core VSS 1",
        ".ends",
    ]) + "\n"


def vos(folder, cell):
    return benchdeck.run(folder, "offset", cell)["vos_mv"]


# The follower keeps A / (1 + A) of the offset, so we allow twice the 1/A it loses.
@pytest.mark.parametrize("offset_mv", [1.5, -1.5])
def test_offset_reads_with_its_sign(tmp_path, offset_mv):
    read = vos(tmp_path, synthetic(offset_mv))
    assert read == pytest.approx(offset_mv, abs=2 * abs(offset_mv) / GAIN)
    assert (read > 0) is (offset_mv > 0)


@pytest.mark.parametrize("offset_mv", [4.95, 5.05])
def test_offset_next_to_the_limit(tmp_path, offset_mv):
    read = vos(tmp_path, synthetic(offset_mv))
    assert read == pytest.approx(offset_mv, abs=2 * abs(offset_mv) / GAIN)
    assert (read > LIMIT_MV) is (offset_mv > LIMIT_MV)


# An open OUT is held on VCM by the load and reads as no offset at all.
def test_output_that_never_answers_fails(tmp_path, own_case):
    dead = ".subckt ota INP INN OUT IBIAS VDD VSS\nrbias IBIAS VDD 100k\n.ends\n"
    try:
        figures = benchdeck.run(tmp_path, "offset", dead)
    except SpiceError:
        figures = {}
    read = figures.get("vos_mv")
    own_case("bench-offset-dead-output", read is None or abs(read) > LIMIT_MV,
             f"an OTA whose OUT is left open reads vos_mv = {read} mV, inside the {LIMIT_MV:g} mV limit")


# second simulation at tt, one mismatch sample
def sample(folder, name, body=None):
    """Figures and the delvto drawn for every MOS device of xdut, from one run at tt with seed SEED."""
    cell = benchdeck.ota_cell()
    devices = DEVICE.findall(cell)
    probes = "".join(f"print @n.xdut.{device.lower()}.n{model}[delvto]\n" for device, model in devices)
    text = benchdeck.deck(name, cell, benchdeck.corner("tt"), body=body, seed=SEED)
    text, found = re.subn(r"^\.endc", lambda _: probes + ".endc", text, count=1, flags=re.MULTILINE)
    assert found == 1, f"no control block in {name}"

    log = spice.run_deck(folder, name, text)
    draw = dict(DRAW.findall(log))
    assert len(draw) == len(devices), f"{name} printed {len(draw)} of {len(devices)} draws"
    return benchdeck.figures(log), draw


@pytest.fixture(scope="module")
def bench_sample(tmp_path_factory):
    figures, draw = sample(tmp_path_factory.mktemp("bench"), "offset")
    assert any(float(value) != 0 for value in draw.values()), "the mismatch libraries drew nothing"
    return figures["vos_mv"], draw


def test_bench_against_the_follower_operating_point(tmp_path, bench_sample):
    bench, bench_draw = bench_sample
    _, draw = sample(tmp_path, "offset_follower", benchdeck.case("offset_follower.sp"))
    assert draw == bench_draw, f"seed {SEED} draws another sample in the follower deck"

    columns = spice.read_columns(tmp_path / "follower.txt", ["v(out)", "v(vcm)"], rows=1)
    follower = (columns["v(out)"][0] - columns["v(vcm)"][0]) * 1e3
    shown = (f"seed {SEED}: bench vos_mv {bench:.6g} mV, follower OUT - VCM {follower:.9g} mV "
             f"({(follower - bench) * 1e3:+.4f} uV apart)")
    print(shown)
    assert follower == pytest.approx(bench, abs=FOLLOWER_MV), shown


# The open loop holds OUT on VCM where the follower holds it an offset away, so the
# two differ by the offset over the gain and over the CMRR, each well under 0.1 %.
def test_bench_against_the_open_loop(tmp_path, bench_sample):
    bench, bench_draw = bench_sample
    figures, draw = sample(tmp_path, "offset_open_loop", benchdeck.case("offset_open_loop.sp"))
    assert draw == bench_draw, f"seed {SEED} draws another sample in the open-loop deck"

    # the follower settles with INP - INN at minus the open loop's input
    open_loop = -figures["open_input_v"] * 1e3
    shown = (f"seed {SEED}: bench vos_mv {bench:.6g} mV, open loop VCM - INP {open_loop:.6g} mV "
             f"({open_loop / bench - 1:+.3%})")
    print(shown)
    assert open_loop == pytest.approx(bench, rel=OPEN_LOOP), shown
