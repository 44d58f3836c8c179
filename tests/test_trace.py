import sys
import tomllib

import pytest

import benchdeck

# the scripts import variant from their own folder, as they do when run
sys.path.insert(0, str(benchdeck.ROOT / "benches"))
import variant  # noqa: E402

trace = benchdeck.bench_script("trace")

# Two pieces of tail, one of n1 and a net n10 whose name starts like n1.
NETLIST = """* amp, extracted by Magic
.subckt amp INP OUT VDD VSS
X0 tail__label1xt0 INP n1__label2xt0 VDD sg13_hv_pmos w=10u l=2u
X1 OUT n1__label2xt0 VSS VSS sg13_hv_nmos w=5u l=0.5u
Rw0 tail__label1xt0 tail__label1xt1 12.5
Rw1 n10__label3xt0 OUT 3
Cw0 tail__label1xt0 VSS 1e-15
Cw1 tail__label1xt1 VDD 2.5f
Cw2 n1__label2xt0 tail__label1xt1 4e-15
Cw3 n1__label2xt0 VSS
+ 0.5e-15
Cw4 n10__label3xt0 VSS 8e-15
Cw5 OUT VDD 16e-15
.ends amp
"""

CONFIG = """include = "signoff/amp.limits.toml"
name = "amp"

[library]
cells = ["amp"]
layout = "build/amp/{cell}.gds"

[[cell]]
name = "amp"  # the whole block
ports = "INP OUT VDD VSS"
"""


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "amp.spice"
    path.write_text(text)
    return trace.read_netlist(path)


# sums

def test_net_sums_back_to_its_capacitors(tmp_path):
    parts = trace.wiring(netlist(tmp_path), "tail")
    assert parts == pytest.approx({"VSS": 1e-15, "VDD": 2.5e-15, "n1": 4e-15}, rel=1e-12)
    assert sum(parts.values()) == pytest.approx(7.5e-15, rel=1e-12)


def test_capacitor_between_two_named_nets_counts_for_both(tmp_path):
    read = netlist(tmp_path)
    assert trace.wiring(read, "tail")["n1"] == pytest.approx(4e-15)
    assert trace.wiring(read, "n1") == pytest.approx({"tail": 4e-15, "VSS": 0.5e-15})


def test_net_is_matched_by_whole_name_and_without_case(tmp_path):
    read = netlist(tmp_path)
    assert trace.wiring(read, "N10") == pytest.approx({"VSS": 8e-15})
    assert trace.wiring(read, "out") == pytest.approx({"VDD": 16e-15})


# removal

def test_removal_takes_exactly_the_nets_capacitors(tmp_path):
    read = netlist(tmp_path)
    text, taken = trace.without(read, "n1")
    assert [capacitor.name for capacitor in taken] == ["Cw2", "Cw3"]

    left = trace.read_netlist(_written(tmp_path, text))
    assert [capacitor.name for capacitor in left.capacitors] == ["Cw0", "Cw1", "Cw4", "Cw5"]
    assert "+ 0.5e-15" not in text
    others = [line for line in NETLIST.splitlines() if not line.startswith(("Cw2", "Cw3", "+"))]
    assert [line for line in text.splitlines() if not line.startswith("* the ")] == others


def test_removal_keeps_the_other_nets_sums(tmp_path):
    text, _ = trace.without(netlist(tmp_path), "tail")
    left = trace.read_netlist(_written(tmp_path, text))
    assert trace.wiring(left, "n1") == pytest.approx({"VSS": 0.5e-15})
    assert trace.wiring(left, "OUT") == pytest.approx({"VDD": 16e-15})


def _written(tmp_path, text):
    path = tmp_path / "edited.spice"
    path.write_text(text)
    return path


# failures

@pytest.mark.parametrize("line", ["Cw9 OUT VSS", "Cw9 OUT VSS 1e-15 m=2", "Cw9 OUT VSS 1x", "Cw9 OUT VSS fF"])
def test_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(variant.StudyError, match="cannot read the capacitor"):
        netlist(tmp_path, NETLIST.replace(".ends amp", f"{line}\n.ends amp"))


def test_net_not_in_the_netlist_fails(tmp_path):
    read = netlist(tmp_path)
    with pytest.raises(variant.StudyError, match="no net nz"):
        trace.wiring(read, "nz")
    with pytest.raises(variant.StudyError, match="no net nz"):
        trace.without(read, "nz")


def test_missing_netlist_ends_the_script_with_one_line(tmp_path, capsys):
    code = trace.main(["--bench", "loop", "--corner", "tt", "--figure", "pm_deg", "--out", str(tmp_path),
                       "--netlist", str(tmp_path / "none.spice")])
    assert code != 0
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


# configuration and output

def test_variant_config_sets_the_cells_netlist_and_name():
    parsed = tomllib.loads(variant.variant_config(CONFIG, "amp-trace", "cell", "amp",
                                                  {"extracted": "build/trace/amp.spice"}))
    assert parsed["name"] == "amp-trace"
    assert parsed["cell"] == [{"name": "amp", "extracted": "build/trace/amp.spice", "ports": "INP OUT VDD VSS"}]
    assert parsed["library"]["layout"] == "build/amp/{cell}.gds"


def test_figure_is_read_from_the_bench_line():
    output = "loop ss_3v0_125c: dc_gain_db=74.1, ugf_mhz=9.512, pm_deg=71.2\nrow ugf, missed: 9.512 MHz\n"
    assert variant.read_figures(output, "loop", "ss_3v0_125c", ["ugf_mhz"]) == {"ugf_mhz": 9.512}
    with pytest.raises(variant.StudyError, match="printed no gm"):
        variant.read_figures(output, "loop", "ss_3v0_125c", ["gm"])


def test_refused_netlist_fails():
    output = "loop tt: build/trace/ota.spice is not an extraction of this cell: it holds 0 fF of wiring\n"
    with pytest.raises(variant.StudyError, match="not an extraction"):
        variant.read_figures(output, "loop", "tt", ["pm_deg"])
