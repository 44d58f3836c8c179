import re

import pytest

from truslew import passives, spice
from truslew.passives import PassiveError

FOLDER = "build/passives"
TEMPS = (-40, 27, 125)

# R_Z and C_C of the first cut
R_W, R_L = 1.0, 5.5
C_W, C_L = 43.2, 43.2

DIRECT = """\
* direct check: rppd w=1 um l=5.5 um by a current and cap_cmim 43.2 x 43.2 um at 100 kHz, typ, 27 C
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

ir 0 rp dc 1u
xr rp 0 0 rppd w=1u l=5.5u b=0
vc cp 0 dc 0 ac 1
xc cp 0 cap_cmim w=43.2u l=43.2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
op
let r_ohm = v(rp) / 1u
wrdata r.dat r_ohm
ac lin 1 100k 100k
let c_farad = -imag(i(vc)) / (2 * pi * real(frequency))
wrdata c.dat c_farad
quit
.endc
.end
"""


def measured(root):
    """The fits of `make passives`; a missing build fails the test."""
    if not (root / FOLDER).is_dir():
        pytest.fail(f"{FOLDER} is missing, run `make passives` before `make test`")
    return passives.load(FOLDER)


def kit_param(name, section, key):
    """A .param of one corner section of the kit's corner library, a product of numbers."""
    path = spice.models_folder() / name
    text = path.read_text()
    block = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL {section}\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert block, f"{path}: no section {section}"
    value = re.search(rf"^\s*\.param\s+{key}\s*=\s*(\S+)", block.group(1), re.MULTILINE | re.IGNORECASE)
    assert value, f"{path}: {section}: no {key}"
    product = 1.0
    for factor in value.group(1).split("*"):
        product *= float(factor)
    return product


# a second simulation of the first cut's sizes
def test_fit_matches_a_direct_run_of_the_first_cut_passives(root, tmp_path):
    fits = measured(root)
    spice.run_deck(tmp_path, "direct", DIRECT)
    r = spice.read_columns(tmp_path / "r.dat", ("r_ohm",), rows=1)["r_ohm"][0]
    c = spice.read_columns(tmp_path / "c.dat", ("c_farad",), rows=1)["c_farad"][0]
    assert fits.resistance("typ", 27, R_W, R_L) == pytest.approx(r, rel=0.005)
    assert fits.capacitance("typ", 27, C_W, C_L) == pytest.approx(c, rel=0.005)


def test_corners_are_ordered_at_27_c(root):
    fits = measured(root)
    r = [fits.resistance(corner, 27, R_W, R_L) for corner in ("bcs", "typ", "wcs")]
    c = [fits.capacitance(corner, 27, C_W, C_L) for corner in ("bcs", "typ", "wcs")]
    assert r[0] < r[1] < r[2]
    assert c[0] < c[1] < c[2]


# hand calculation: the kit's sheet resistance and area capacitance of each corner
@pytest.mark.parametrize("corner", ["typ", "bcs", "wcs"])
def test_fit_meets_the_kit_parameters_at_27_c(root, corner):
    fits = measured(root)
    rsh = kit_param("cornerRES.lib", f"res_{corner}", "rsh_rppd")
    carea = kit_param("cornerCAP.lib", f"cap_{corner}", "cap_carea")
    assert fits.sheet(corner, 27) == pytest.approx(rsh, rel=0.01)
    assert fits.area(corner, 27) * 1e-15 == pytest.approx(carea, rel=0.01)


# loader, on written files
def write_case(folder, corners=("typ", "bcs", "wcs"), temps=TEMPS):
    """Measured files of known sheet 250 + t/10 Ohm/sq, head 30 Ohm*um, area 1.5 and perimeter 0.04."""
    for corner in corners:
        run = folder / corner
        run.mkdir(parents=True)
        r_rows, c_rows = [], []
        for t in temps:
            for w, l in ((1, 2), (1, 10), (2, 5)):
                r_rows.append((t, w, l, (250 + t / 10) * l / w + 60 / w))
            for w, l in ((7, 7), (7, 40), (40, 40)):
                c_rows.append((t, w, l, (1.5 * w * l + 0.08 * (w + l)) * 1e-15))
        for name, column, rows in (("rppd.dat", "r_ohm", r_rows), ("cap_cmim.dat", "c_farad", c_rows)):
            lines = [f" point temp_c w_um l_um {column}"]
            lines += [f" {k} {t} {w} {l} {value!r}" for k, (t, w, l, value) in enumerate(rows)]
            (run / name).write_text("\n".join(lines) + "\n")


def test_fit_recovers_written_figures(tmp_path):
    write_case(tmp_path)
    fits = passives.load(tmp_path)
    assert fits.sheet("bcs", 125) == pytest.approx(262.5)
    assert fits.head("bcs", 125) == pytest.approx(30.0)
    assert fits.area("wcs", -40) == pytest.approx(1.5)
    assert fits.perimeter("wcs", -40) == pytest.approx(0.04)
    assert fits.resistance("typ", 27, 1.0, 5.5) == pytest.approx(252.7 * 5.5 + 60)
    assert fits.capacitance("typ", 27.0, 43.2, 43.2) == pytest.approx((1.5 * 43.2**2 + 0.08 * 86.4) * 1e-15)


def test_missing_folder_is_an_error(tmp_path):
    with pytest.raises(PassiveError, match=r"typ/rppd\.dat: file not found"):
        passives.load(tmp_path / "none")


def test_missing_corner_is_an_error(tmp_path):
    write_case(tmp_path, corners=("typ", "bcs"))
    with pytest.raises(PassiveError, match=r"wcs/rppd\.dat: file not found"):
        passives.load(tmp_path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (" 1 2 ", " 1 2# ", "not a number"),
        ("r_ohm", "r_kohm", "missing from the header"),
        (" 27 1 10 ", " 27 1 ", "fields under a header"),
        (" 27 1 10 ", " 27 1 nan ", "not finite"),
        (" 27 1 10 ", " 85 1 10 ", "85 C was not asked for"),
    ],
    ids=["garbled", "column", "short", "nan", "temperature"],
)
def test_bad_file_is_an_error_naming_it(tmp_path, old, new, message):
    write_case(tmp_path)
    path = tmp_path / "bcs" / "rppd.dat"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(PassiveError, match=message) as error:
        passives.load(tmp_path)
    assert str(path) in str(error.value)
    assert "\n" not in str(error.value)


def test_missing_temperature_is_an_error(tmp_path):
    write_case(tmp_path)
    write_case(tmp_path / "short", corners=("wcs",), temps=(-40, 27))
    (tmp_path / "short" / "wcs" / "cap_cmim.dat").replace(tmp_path / "wcs" / "cap_cmim.dat")
    with pytest.raises(PassiveError, match=r"wcs/cap_cmim\.dat: no rows at 125 C"):
        passives.load(tmp_path)


@pytest.mark.parametrize("corner", ["nokit", "xyz", "tt"])
def test_unknown_corner_is_an_error(tmp_path, corner):
    write_case(tmp_path)
    fits = passives.load(tmp_path)
    with pytest.raises(PassiveError, match="no rppd corner"):
        fits.resistance(corner, 27, R_W, R_L)
    with pytest.raises(PassiveError, match="no cap_cmim corner"):
        fits.capacitance(corner, 27, C_W, C_L)


@pytest.mark.parametrize("temp", [85, 26.9, float("nan"), "27"])
def test_temperature_not_swept_is_an_error(tmp_path, temp):
    write_case(tmp_path)
    fits = passives.load(tmp_path)
    with pytest.raises(PassiveError):
        fits.resistance("typ", temp, R_W, R_L)
    with pytest.raises(PassiveError):
        fits.area("typ", temp)


def test_size_below_the_kit_minimum_is_an_error(tmp_path):
    write_case(tmp_path)
    fits = passives.load(tmp_path)
    with pytest.raises(PassiveError, match="below the kit minimum"):
        fits.resistance("typ", 27, 0.4, R_L)
    with pytest.raises(PassiveError, match="below the kit minimum"):
        fits.capacitance("typ", 27, C_W, 1.0)


def test_command_refuses_an_unknown_corner(tmp_path, capsys):
    assert passives.main(["--out", str(tmp_path), "nokit"]) == 2
    assert "unknown passive corner 'nokit'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
