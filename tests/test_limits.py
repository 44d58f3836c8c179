from pathlib import Path

import pytest

from truslew import limits
from truslew.limits import LimitsError

ROOT = Path(__file__).resolve().parents[1]
OWN_ROWS = {"slew_rise_phase", "slew_fall_phase"}


def test_configuration_adds_our_rows_to_the_specification():
    specification = limits.load(ROOT / "signoff/ota.limits.toml")
    configuration = limits.load(ROOT / "signoff/ota.toml")
    assert [row.name for row in configuration.rows] == [row.name for row in specification.rows] + sorted(OWN_ROWS, reverse=True)
    count = len(specification.corners)
    assert [corner.name for corner in configuration.corners[:count]] == [corner.name for corner in specification.corners]
    assert all(corner.own for corner in configuration.corners[count:])
    assert configuration.row("slew_rise_phase").minimum == 5


def copied(folder, own, specification=None):
    """A configuration under folder/signoff that includes a copy of the specification."""
    signoff = folder / "signoff"
    signoff.mkdir()
    text = (ROOT / "signoff/ota.limits.toml").read_text()
    (signoff / "ota.limits.toml").write_text(specification if specification is not None else text)
    (signoff / "ota.toml").write_text(own)
    return signoff / "ota.toml"


ROW = '[[spec]]\nname = "{name}"\nfigure = "slew.sr_rise_phase_vus"\nmin = 5\nunit = "V/us"\ncell = "ota"\n'


def test_a_row_of_our_own_is_read(tmp_path):
    path = copied(tmp_path, 'include = "signoff/ota.limits.toml"\n' + ROW.format(name="slew_rise_phase"))
    assert limits.load(path).row("slew_rise_phase").unit == "V/us"


@pytest.mark.parametrize("own, specification, message", [
    ('include = "signoff/none.toml"\n', None, "none.toml: file not found"),
    ("include = 3\n", None, "include = 3 is not a path"),
    ('include = "signoff/ota.limits.toml"\n' + ROW.format(name="slew_rise"), None, "a row name is repeated"),
    ('include = "signoff/ota.limits.toml"\nkit = "ihp-sg13g2"\n', None, "kit is given here and in"),
    ('include = "signoff/ota.limits.toml"\n', 'include = "signoff/ota.toml"\n', "is included twice"),
    ('include = "signoff/ota.limits.toml"\n', "[[spec]\n", "not valid TOML"),
], ids=["missing", "not_a_path", "repeated_row", "kit_twice", "cycle", "garbled"])
def test_a_bad_include_fails(tmp_path, own, specification, message):
    with pytest.raises(LimitsError, match=message):
        limits.load(copied(tmp_path, own, specification))


CORNER = '[[corner]]\nname = "{name}"\nprocess = "sf"\nvdd = 3.3\ntemp = 27\nres = "bcs"\ncap = "wcs"\n'


def test_includes_nest_and_our_corners_come_last(tmp_path):
    path = copied(tmp_path, 'include = "signoff/ota.limits.toml"\n' + CORNER.format(name="sf_one"))
    (path.parent / "outer.toml").write_text('include = "signoff/ota.toml"\n' + CORNER.format(name="sf_two"))
    corners = limits.load(path.parent / "outer.toml").corners
    assert [corner.name for corner in corners[-2:]] == ["sf_one", "sf_two"]
    assert [corner.own for corner in corners] == [False] * 9 + [True, True]
    assert (corners[-1].res, corners[-1].cap) == ("bcs", "wcs")
