import klayout.db as db
import pytest

from truslew import parasitics, predict, sizing
from truslew.parasitics import ParasiticsError

EXTRACTED = "tests/cases/extracted_small.spice"
SIZING = "tests/cases/sizing_small.toml"
FEMTO = 1e-15
WELL = (2013.57, 185.84)

# the nets of tests/cases/extracted_small.spice, in fF and Ohm
GROUND_FF = {"n1": 15.87, "n2": 10.0, "tail": 20.0, "nz": 3.0, "OUT": 250.0, "INP": 0.25, "INN": 0.25, "IBIAS": 300.0}
COUPLING_FF = {("n1", "tail"): 7.5, ("OUT", "n1"): 1.5, ("IBIAS", "tail"): 4.0, ("INN", "INP"): 9.5}
FLOATING_FF = {"n1": 0.2, "nz": 0.15}


@pytest.fixture
def text(root):
    return (root / EXTRACTED).read_text()


@pytest.fixture
def found(root):
    return parasitics.from_netlist(EXTRACTED)


def edited(tmp_path, text, old, new):
    assert text.count(old) == 1, old
    path = tmp_path / "ota.spice"
    path.write_text(text.replace(old, new))
    return path


def swapped(text):
    """The netlist with the two nodes of every capacitor in the other order."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            words[1], words[2] = words[2], words[1]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def written(tmp_path, found):
    path = tmp_path / "parasitics.toml"
    path.write_text(parasitics.to_text(found, sizing.load(SIZING), WELL))
    return path


# capacitance

def test_ground_of_each_net_sums_its_pieces_to_vss_vdd_and_0(found):
    # n1: 12.5 fF to VSS, 3.25 fF to a piece of VDD and 0.12 fF to 0
    assert {net: found.ground[net] / FEMTO for net in parasitics.NETS} == pytest.approx(GROUND_FF, abs=0.1)
    assert found.ground["n1"] == pytest.approx(15.87 * FEMTO, rel=1e-9)


def test_ground_reads_back_through_the_file(tmp_path, found):
    loaded = parasitics.load(written(tmp_path, found))
    assert {net: loaded.ground[net] / FEMTO for net in parasitics.NETS} == pytest.approx(GROUND_FF, abs=0.1)
    assert abs(loaded.ground["n1"] - 15.87 * FEMTO) < 0.1 * FEMTO


def test_coupling_is_summed_over_pieces(found):
    assert {pair: value / FEMTO for pair, value in found.coupling.items()} == pytest.approx(COUPLING_FF, rel=1e-9)


@pytest.mark.parametrize("first, second", [("n1", "tail"), ("tail", "n1"), ("n1", "OUT"), ("OUT", "n1")])
def test_coupling_is_the_same_in_both_orders_of_the_nets(found, first, second):
    wiring = predict.Wiring(found.ground, found.coupling)
    assert wiring.between(first, second) == wiring.between(second, first) == found.coupling[tuple(sorted((first, second)))]


def test_coupling_is_the_same_with_every_capacitor_turned_round(tmp_path, text, found):
    path = tmp_path / "ota.spice"
    path.write_text(swapped(text))
    turned = parasitics.from_netlist(path)
    assert turned.coupling == pytest.approx(found.coupling, rel=1e-12)
    assert turned.ground == pytest.approx(found.ground, rel=1e-12)
    assert turned.floating == pytest.approx(found.floating, rel=1e-12)


def test_coupling_reads_back_through_the_file(tmp_path, found):
    loaded = parasitics.load(written(tmp_path, found))
    assert {pair: value / FEMTO for pair, value in loaded.coupling.items()} == pytest.approx(COUPLING_FF, abs=0.01)
    assert ("n1", "tail") in loaded.coupling and ("tail", "n1") not in loaded.coupling


def test_total_of_a_net_is_its_ground_and_its_couplings(found):
    assert predict.Wiring(found.ground, found.coupling).total("n1") / FEMTO == pytest.approx(15.87 + 7.5 + 1.5)


def test_floating_metal_is_reported_apart(found):
    # n1's 0.2 fF and nz's 0.15 fF reach a net that Magic ties to 0 through 1e15 Ohm
    assert {net: value / FEMTO for net, value in found.floating.items()} == pytest.approx(FLOATING_FF)
    assert found.ground["nz"] == pytest.approx(3.0 * FEMTO)


def test_capacitor_within_one_net_is_left_out(tmp_path, text, found):
    # Cw12 joins two pieces of nz
    path = edited(tmp_path, text, "Cw12 nz__n1 nz__t1 1e-15", "Cw12 nz__n1 nz__t1 1e-12")
    assert parasitics.from_netlist(path).ground == found.ground


# the branch's series resistance

def test_branch_resistance_by_hand(found):
    # n1: 10 Ohm, then 30 Ohm to M2 beside 60 Ohm to M4, whose 5 Ohm on to M6 joins two device pins
    n1 = 10 + 30 * 60 / (30 + 60)
    # nz: two paths from R_Z to C_C, 6 + 4 and 10 + 5 Ohm
    nz = (6 + 4) * (10 + 5) / ((6 + 4) + (10 + 5))
    # OUT: 2 Ohm, then 4 Ohm to each of M6 and M7
    out = 2 + 4 * 4 / (4 + 4)
    assert (n1, nz, out) == (30.0, 6.0, 4.0)
    assert found.branch_ohm == pytest.approx({"n1": n1, "nz": nz, "OUT": out}, rel=1e-9)
    assert found.series_ohm == pytest.approx(40.0, rel=1e-9)


def test_branch_resistance_reads_back_through_the_file(tmp_path, found):
    loaded = parasitics.load(written(tmp_path, found))
    assert loaded.branch_ohm == pytest.approx({"n1": 30.0, "nz": 6.0, "OUT": 4.0}, abs=1e-3)
    assert loaded.series_ohm == pytest.approx(40.0, abs=1e-3)


def test_branch_cut_from_its_devices_fails(tmp_path, text):
    path = edited(tmp_path, text, "Rw8 OUT__t0 OUT 2\n", "")
    with pytest.raises(ParasiticsError, match="net OUT: no resistive path"):
        parasitics.from_netlist(path)


def test_branch_without_r_z_fails(tmp_path, text):
    path = edited(tmp_path, text, "X9 nz__t0 n1__t0 VSS__t3 rppd l=21.08u w=1u\n+ postsim=1\n", "")
    with pytest.raises(ParasiticsError, match="holds no rppd"):
        parasitics.from_netlist(path)


# netlists that fail

def test_net_of_the_sizing_missing_from_the_extraction_fails(tmp_path, text):
    path = edited(tmp_path, text, "Cw16 INN__t0 VSS 0.25e-15\nCw17 INN__t0 INP__t0 9.5e-15\n", "")
    with pytest.raises(ParasiticsError, match="holds no capacitance on INN"):
        parasitics.from_netlist(path)


@pytest.mark.parametrize("new, message", [
    ("Cw7 n2__t0 VSS__t0 8x-15", r"ota\.spice:\d+: '8x-15' is not a SPICE value"),
    ("Cw7 n2__t0 VSS__t0", r"ota\.spice:\d+: expected NAME NODE NODE VALUE"),
    ("Cw7 n2__t0 VSS__t0 8e-15 m=2", r"ota\.spice:\d+: expected NAME NODE NODE VALUE"),
    ("Lw7 n2__t0 VSS__t0 1n", r"ota\.spice:\d+: cannot read 'Lw7"),
])
def test_garbled_line_fails(tmp_path, text, new, message):
    path = edited(tmp_path, text, "Cw7 n2__t0 VSS__t0 8e-15", new)
    with pytest.raises(ParasiticsError, match=message):
        parasitics.from_netlist(path)


def test_capacitor_to_an_unknown_net_fails(tmp_path, text):
    path = edited(tmp_path, text, "Cw7 n2__t0 VSS__t0 8e-15", "Cw7 n2__t0 w_12__t0 8e-15")
    with pytest.raises(ParasiticsError, match=r"Cw7 reaches net 'w_12'"):
        parasitics.from_netlist(path)


def test_metal_that_magic_does_not_tie_to_0_is_unknown(tmp_path, text):
    path = edited(tmp_path, text, "Rfloat0 net_3_1_2_0 0 1e15\n", "")
    with pytest.raises(ParasiticsError, match="reaches net 'net_3_1_2_0'"):
        parasitics.from_netlist(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="extracted netlist not found; run `signoff extract signoff/ota.toml ota` first"):
        parasitics.from_netlist(tmp_path / "ota.spice")


def test_second_subcircuit_fails(tmp_path, text):
    path = edited(tmp_path, text, ".ends ota\n", ".ends ota\n.subckt other A\n.ends other\n")
    with pytest.raises(ParasiticsError, match="a second .subckt"):
        parasitics.from_netlist(path)


# the file

def test_file_holds_the_drawn_sizing(tmp_path, found):
    loaded = parasitics.load(written(tmp_path, found))
    assert loaded.drawn == parasitics.drawn_table(sizing.load(SIZING))
    assert (loaded.well_area_um2, loaded.well_perimeter_um) == pytest.approx(WELL)


def test_file_without_its_well_leaves_the_well_out(tmp_path, found):
    loaded = parasitics.load(written(tmp_path, found)).without_well()
    assert loaded.well_area_um2 is None and loaded.well_perimeter_um is None
    assert loaded.ground == parasitics.load(written(tmp_path, found)).ground


def edited_file(tmp_path, found, old, new):
    path = written(tmp_path, found)
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("n1 = 15.87", 'n1 = "15.87"', r"ground\.n1: expected a number, got '15.87'"),
    ("n1 = 15.87", "n1 = 15.87.1", "cannot read"),
    ("n1 = 15.87", "n1 = -15.87", r"ground\.n1: -15.87 is not zero or more"),
    ("n1 = 15.87", "n1 = nan", r"ground\.n1: expected a number, got nan"),
    ('"n1-tail" = 7.50', '"n1-tail" = -7.50', r"coupling\.n1-tail: -7.5 is not zero or more"),
    ("nz = 6.000", "nz = -6.000", r"branch\.nz: -6.0 is not zero or more"),
    ("area_um2 = 2013.57", "area_um2 = 0.0", r"well\.area_um2: 0.0 is not positive"),
])
def test_garbled_or_negative_number_fails_to_load(tmp_path, found, old, new, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.load(edited_file(tmp_path, found, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("n1 = 15.87", "n1 = 15.87\nn3 = 1.0", r"\[ground\] names n3, not nets of the sizing"),
    ('"n1-tail" = 7.50', '"n1-tail" = 7.50\n"n1-n3" = 1.0', r"coupling\.n1-n3: not two nets of the sizing"),
    ('"n1-tail" = 7.50', '"n1-tail" = 7.50\n"n1-n1" = 1.0', r"coupling\.n1-n1: not two nets of the sizing"),
    ('"n1-tail" = 7.50', '"n1-tail" = 7.50\n"tail-n1" = 1.0', r"coupling\.tail-n1: given twice"),
    ("nz = 6.000", "nz = 6.000\ntail = 1.0", r"\[branch\] names tail, not a net of the branch"),
    ("[floating]\nn1 = 0.20", "[floating]\nn1 = 0.20\nn3 = 0.1", r"\[floating\] names n3, not nets of the sizing"),
])
def test_unknown_net_fails_to_load(tmp_path, found, old, new, message):
    with pytest.raises(ParasiticsError, match=message):
        parasitics.load(edited_file(tmp_path, found, old, new))


def test_floating_that_is_not_a_table_fails_to_load(tmp_path, found):
    path = edited_file(tmp_path, found, "[floating]\nn1 = 0.20\nnz = 0.15\n", "")
    path.write_text(path.read_text().replace(f'run = "{parasitics.RUN}"', f'run = "{parasitics.RUN}"\nfloating = 0.35'))
    with pytest.raises(ParasiticsError, match=r"no \[floating\] table"):
        parasitics.load(path)


def test_file_without_floating_metal_loads(tmp_path, found):
    path = edited_file(tmp_path, found, "[floating]\nn1 = 0.20\nnz = 0.15\n", "")
    assert parasitics.load(path).floating == {}


@pytest.mark.parametrize("table", ["ground", "coupling", "branch", "well", "drawn"])
def test_file_without_a_table_fails_to_load(tmp_path, found, table):
    path = written(tmp_path, found)
    text = path.read_text().replace(f"[{table}]", "[other]")
    path.write_text(text)
    with pytest.raises(ParasiticsError, match=rf"no \[{table}\] table"):
        parasitics.load(path)


def test_missing_file_fails_to_load(tmp_path):
    with pytest.raises(ParasiticsError, match="file not found"):
        parasitics.load(tmp_path / "parasitics.toml")


# the command

def pair_gds(path):
    """The pair's well as one 40 by 50 um rectangle on the kit's NWell layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota_pair")
    top.shapes(layout.layer(31, 0)).insert(db.DBox(0, 0, 40, 50))
    layout.write(str(path))
    return path


def test_command_writes_a_file_that_loads(root, tmp_path, found, capsys):
    out = tmp_path / "parasitics.toml"
    argv = ["--netlist", EXTRACTED, "--sizing", SIZING, "--pair-gds", str(pair_gds(tmp_path / "pair.gds")), "--out", str(out)]
    assert parasitics.main(argv) == 0
    assert capsys.readouterr().out.strip() == str(out)
    loaded = parasitics.load(out)
    assert (loaded.well_area_um2, loaded.well_perimeter_um) == pytest.approx((2000.0, 180.0))
    assert loaded.series_ohm == pytest.approx(40.0, abs=1e-3)


def test_command_without_the_netlist_fails_in_one_line(root, tmp_path, capsys):
    argv = ["--netlist", str(tmp_path / "ota.spice"), "--sizing", SIZING, "--out", str(tmp_path / "parasitics.toml")]
    assert parasitics.main(argv) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "extracted netlist not found" in error
    assert not (tmp_path / "parasitics.toml").exists()
