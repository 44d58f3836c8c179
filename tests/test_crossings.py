import dataclasses

import pytest

from truslew import crossings, limits
from truslew.crossings import CrossingsError

FOUR = (("dc_gain", "dB"), ("ugf", "MHz"), ("phase_margin", "deg"), ("iq", "uA"))


# the generator

def test_every_crossing_once(root):
    found = crossings.crossings()
    assert len(found) == 5 * 3 * 3 * 3 * 3
    assert len({corner.name for corner in found}) == len(found)
    assert len({crossings.conditions(corner) for corner in found}) == len(found)


def test_the_configuration_adds_what_signoff_ota_lacks(root):
    existing = limits.load("signoff/ota.toml").corners
    added = crossings.added(crossings.crossings(), existing)
    assert len(added) == 405 - len(existing)
    assert not {corner.name for corner in existing} & {corner.name for corner in added}
    assert "ss_rwcs_cwcs_3v0_125c" not in {corner.name for corner in added}
    assert "tt_rtyp_ctyp_3v3_27c" not in {corner.name for corner in added}
    assert "sf_rbcs_cwcs_3v6_125c" in {corner.name for corner in added}


def test_a_crossing_of_signoff_ota_is_left_out(root):
    held = limits.Corner("own", "sf", 3.6, 125.0, "bcs", "wcs", own=True)
    added = crossings.added(crossings.crossings(), limits.load("signoff/ota.limits.toml").corners + (held,))
    assert len(added) == 405 - 10
    assert "sf_rbcs_cwcs_3v6_125c" not in {corner.name for corner in added}


def test_the_committed_configuration_is_generated(root):
    assert (root / "signoff/crossings.toml").read_text() == crossings.generate()
    every = limits.load("signoff/crossings.toml").corners
    assert len(every) == 405
    assert len({corner.name for corner in every}) == 405


def test_a_process_that_the_kit_lacks_fails_in_one_line(root):
    with pytest.raises(CrossingsError) as error:
        crossings.generate(processes=("tt", "nokit"))
    assert "no section mos_nokit" in str(error.value)
    assert "\n" not in str(error.value)


def test_a_name_taken_under_other_conditions_fails():
    taken = limits.Corner("tt_rtyp_ctyp_3v0_m40c", "ss", 3.0, -40.0, "wcs", "wcs")
    with pytest.raises(CrossingsError, match="under other conditions"):
        crossings.added(crossings.crossings(), [taken])


def test_names():
    assert crossings.corner_name("sf", "bcs", "wcs", 3.0, -40.0) == "sf_rbcs_cwcs_3v0_m40c"
    assert crossings.corner_name("fs", "typ", "bcs", 3.6, 125.0) == "fs_rtyp_cbcs_3v6_125c"


# the readers

def values_file(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def four(corner, ugf, iq):
    return [f"dc_gain,{corner},80,dB,layout", f"ugf,{corner},{ugf},MHz,layout",
            f"phase_margin,{corner},70,deg,layout", f"iq,{corner},{iq},uA,layout"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_a_lower_and_an_upper_limit(tmp_path, spec, order):
    figures = {"a": (9.5, 700.0), "b": (12.0, 801.0)}
    lines = [line for corner in order for line in four(corner, *figures[corner])]
    values = crossings.read_values(values_file(tmp_path, lines), spec, [name for name, _ in FOUR], list(order))
    assert crossings.worst(spec.row("ugf"), values) == crossings.Worst("ugf", 9.5, "a")
    assert crossings.worst(spec.row("iq"), values) == crossings.Worst("iq", 801.0, "b")
    assert set(crossings.misses(spec.rows, values)) == {("a", "ugf", 9.5), ("b", "iq", 801.0)}


def test_just_inside_is_no_miss(tmp_path, spec):
    values = crossings.read_values(values_file(tmp_path, four("a", 10.0, 800.0)), spec, [name for name, _ in FOUR], ["a"])
    assert crossings.misses(spec.rows, values) == []


def test_a_missing_crossing_fails(tmp_path, spec):
    path = values_file(tmp_path, four("a", 12, 300))
    with pytest.raises(CrossingsError, match="no dc_gain at b"):
        crossings.read_values(path, spec, [name for name, _ in FOUR], ["a", "b"])


@pytest.mark.parametrize("line, message", [
    ("ugf,a,twelve,MHz,layout", "'twelve' is not a number"),
    ("ugf,a,12,MHz", "expected 5 fields"),
    ("ugf,a,nan,MHz,layout", "ugf at a: nan is not finite"),
    ("ugf,a,12,kHz,layout", "ugf at a is in 'kHz'"),
    ("dc_gain,a,81,dB,layout", "dc_gain at a is given twice"),
])
def test_a_garbled_line_fails(tmp_path, spec, line, message):
    lines = four("a", 12, 300)
    lines[1 if line.startswith("ugf") else 2] = line
    path = values_file(tmp_path, lines)
    with pytest.raises(CrossingsError, match=message):
        crossings.read_values(path, spec, [name for name, _ in FOUR], ["a"])


def test_a_missing_values_file_fails(tmp_path, spec):
    with pytest.raises(CrossingsError, match="values file not found"):
        crossings.read_values(tmp_path / "none.csv", spec, ["ugf"], ["a"])


def test_printed_figures(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("loop a: dc_gain_db=80, gain_300k_db=31.5\nloop b: dc_gain_db=81, gain_300k_db=29.25\nrow ugf, met\n")
    assert crossings.read_printed(log, "loop", "gain_300k_db", ["a", "b"]) == {"a": 31.5, "b": 29.25}
    with pytest.raises(CrossingsError, match="printed no gain_300k_db at c"):
        crossings.read_printed(log, "loop", "gain_300k_db", ["a", "b", "c"])
    log.write_text("loop a: dc_gain_db=80, gain_300k_db=high\n")
    with pytest.raises(CrossingsError, match="'high' is not a number"):
        crossings.read_printed(log, "loop", "gain_300k_db", ["a"])


@pytest.mark.parametrize("values", [{"a": 2.0, "b": 1.0, "c": 3.0}, {"a": 1.0, "b": 2.0, "c": 3.0}])
def test_least_takes_the_smallest_in_either_order(values):
    assert crossings.least(values, ["a", "b", "c"], 2) == sorted(values, key=values.get)[:2]


# the table

def _figures(spec, **changed):
    values = {row.name: (row.minimum if row.minimum is not None else row.maximum) for row in spec.rows}
    values.update(dc_gain=80.0, ugf=12.0, phase_margin=70.0, iq=400.0, hd3=-70.0)
    values.update(changed)
    return values


def test_the_table_puts_each_worst_beside_the_nine_and_lists_every_miss(spec):
    own = limits.Corner("sf_rbcs_cwcs_3v0_125c", "sf", 3.0, 125.0, "bcs", "wcs", own=True)
    spec = dataclasses.replace(spec, corners=spec.corners + (own,))
    values = {corner.name: _figures(spec) for corner in spec.corners}
    values["ss_3v0_125c"]["ugf"] = 11.0
    values[own.name]["ugf"] = 9.9
    text = crossings.restructured(spec, values, "abc1234")
    assert "abc1234" in text.splitlines()[0]
    row = text[text.index("   * - ugf"):].splitlines()[:7]
    assert [cell.split("- ")[-1] for cell in row[2:6]] == ["9.9", own.name, "11", "ss_3v0_125c"]
    assert f"   * - {own.name}\n     - ugf\n     - 9.9 MHz\n     - at least 10" in text


def test_the_csv_leaves_a_bench_that_did_not_run_empty(tmp_path, spec):
    values = {corner.name: {"ugf": 12.0} for corner in spec.corners}
    path = tmp_path / "crossings.csv"
    crossings.write_csv(spec, values, path, "abc1234")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by truslew crossings run") and "abc1234" in lines[0]
    header = lines[1].split(",")
    tt = dict(zip(header, lines[2].split(",")))
    assert (tt["crossing"], tt["ugf"], tt["hd3"]) == ("tt", "12", "")
    assert len(lines) == 2 + len(spec.corners)
