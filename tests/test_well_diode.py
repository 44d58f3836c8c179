import sys

import pytest

import benchdeck
from truslew import kit

# the scripts import variant from their own folder, as they do when run
sys.path.insert(0, str(benchdeck.ROOT / "benches"))
import variant  # noqa: E402

well_diode = benchdeck.bench_script("well_diode")

LYP = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
 <properties><name>NWell.drawing</name><source>31/0</source></properties>
</layer-properties>
"""


def test_missing_gds_ends_the_script_with_one_line(tmp_path, capsys):
    assert well_diode.main(["--gds", str(tmp_path / "missing.gds"), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("well_diode.py:")


def test_kit_without_the_diode_library_ends_the_script_with_one_line(tmp_path, monkeypatch, capsys):
    tech = tmp_path / "pdk" / kit.NAME / "libs.tech" / "klayout" / "tech"
    tech.mkdir(parents=True)
    (tech / "sg13g2.lyp").write_text(LYP)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert well_diode.main(["--gds", str(tmp_path / "missing.gds"), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("well_diode.py:") and "diodes.lib: not found" in error


# sign-off output

def test_figures_from_the_summary_line():
    output = "slew ss_3v0_125c: out_low=1.0003, sr_rise_vus=7.1841, sr_fall_vus=8.6951\nrow slew_rise, met\n"
    figures = variant.read_figures(output, "slew", "ss_3v0_125c")
    assert figures == {"out_low": 1.0003, "sr_rise_vus": 7.1841, "sr_fall_vus": 8.6951}


@pytest.mark.parametrize("output", ["", "slew tt: sr_rise_vus=7.1\n", "slew ss_3v0_125c: sr_rise_vus=fast\n"])
def test_unread_summary_fails(output):
    with pytest.raises(variant.StudyError):
        variant.read_figures(output, "slew", "ss_3v0_125c")
