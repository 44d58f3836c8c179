import tomllib

import pytest

import benchdeck

variant = benchdeck.bench_script("variant")

CONFIG = """include = "signoff/amp.limits.toml"
name = "amp"

[library]
cells = ["amp_pair", "amp"]
layout = "build/amp/{cell}.gds"
schematic = "build/amp/{cell}.spice"

[[cell]]
name = "amp_pair"
ports = "INP INN N1 N2 TAIL"

[[cell]]
name = "amp"  # the whole block
ports = "INP OUT VDD VSS"

# 1 TOhm from every node to ground
[spice]
options = "rshunt=1e12"

[[bench]]
name = "slew"
deck = "build/benches/slew.spice"
"""

OUTPUT = """tail_op ss_3v0_125c: vtail_rest=1.5735, vtail_high=2.5724, settle=none
row slew_rise, met on the schematic: 6.78757 V/us (at least 5) at ss_3v0_125c
Not a sign-off. Schematic of amp; runs in build/signoff/amp-well.sim.tail_op/spec
"""


# figures

def test_figures_are_read_from_the_bench_line():
    figures = variant.read_figures(OUTPUT, "tail_op", "ss_3v0_125c", ["vtail_high", "vtail_rest"])
    assert figures == {"vtail_high": 2.5724, "vtail_rest": 1.5735}


@pytest.mark.parametrize("names, message", [(["vtail_low"], "printed no vtail_low"),
                                            (["settle"], "printed settle=none"),
                                            (None, "printed settle=none")])
def test_figure_not_printed_fails(names, message):
    with pytest.raises(variant.StudyError, match=message):
        variant.read_figures(OUTPUT, "tail_op", "ss_3v0_125c", names)


@pytest.mark.parametrize("line", ["tail_op tt: vtail_rest 1.57", "tail_op tt: vtail_rest=1.57 V, =2",
                                  "tail_op tt: vtail-rest=1.57"])
def test_garbled_line_fails(line):
    with pytest.raises(variant.StudyError, match="gave no figures"):
        variant.read_figures(line, "tail_op", "tt", ["vtail_rest"])


def test_second_line_for_the_same_bench_fails():
    with pytest.raises(variant.StudyError, match="2 lines"):
        variant.read_figures(OUTPUT + OUTPUT, "tail_op", "ss_3v0_125c", ["vtail_rest"])


# variant configurations

def test_one_changed_key_keeps_every_other_line():
    text = variant.variant_config(CONFIG, "amp-well", "library", keys={"schematic": "build/well/{cell}.spice"})
    changed = [(old, new) for old, new in zip(CONFIG.splitlines(), text.splitlines()) if old != new]
    assert changed == [('name = "amp"', 'name = "amp-well"'),
                       ('schematic = "build/amp/{cell}.spice"', 'schematic = "build/well/{cell}.spice"')]
    assert len(text.splitlines()) == len(CONFIG.splitlines())


def test_new_key_goes_under_the_cells_name():
    text = variant.variant_config(CONFIG, "amp-trace", "cell", "amp", {"extracted": "build/trace/amp.spice"})
    lines = text.splitlines()
    assert lines[lines.index('name = "amp"  # the whole block') + 1] == 'extracted = "build/trace/amp.spice"'
    assert tomllib.loads(text)["cell"][0] == {"name": "amp_pair", "ports": "INP INN N1 N2 TAIL"}


def test_added_bench_follows_the_others():
    bench = {"name": "tail_op", "deck": "build/well/tail_op.spice"}
    parsed = tomllib.loads(variant.variant_config(CONFIG, "amp-well", bench=bench))
    assert [entry["name"] for entry in parsed["bench"]] == ["slew", "tail_op"]
    assert parsed["spice"] == {"options": "rshunt=1e12"}


@pytest.mark.parametrize("table, entry, keys, message", [
    ("spice", None, {"options": ""}, r"cannot change the table \[spice\]"),
    ("cell", "amp_buffer", {"extracted": "x.spice"}, r"0 tables \[\[cell\]\] amp_buffer"),
])
def test_unknown_table_or_key_fails(table, entry, keys, message):
    with pytest.raises(variant.StudyError, match=message):
        variant.variant_config(CONFIG, "amp-well", table, entry, keys)


def test_bench_already_there_fails():
    with pytest.raises(variant.StudyError, match="bench slew already"):
        variant.variant_config(CONFIG, "amp-well", bench={"name": "slew", "deck": "x.spice"})


@pytest.fixture
def stub_signoff(tmp_path, monkeypatch):
    """A signoff on PATH that exits with the code given, in place of the real one."""
    def install(code, line):
        tools = tmp_path / "bin"
        tools.mkdir(exist_ok=True)
        stub = tools / "signoff"
        stub.write_text(f"#!/bin/sh\necho '{line}'\nexit {code}\n")
        stub.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")

    return install


def test_variant_that_signoff_refuses_fails(tmp_path, stub_signoff):
    stub_signoff(2, "unknown key library.schematc")
    config = variant.Config(tmp_path / "amp.toml", CONFIG, tomllib.loads(CONFIG), [])
    with pytest.raises(variant.StudyError, match="refuses the variant .*unknown key library.schematc"):
        variant.write_variant(config, tmp_path / "variant" / "amp.toml", "amp-well", "library", None,
                              {"schematc": "x/{cell}.spice"})


def test_variant_under_the_designs_own_name_fails(tmp_path, stub_signoff):
    stub_signoff(0, "The keys, types and limits are valid.")
    config = variant.Config(tmp_path / "amp.toml", CONFIG, tomllib.loads(CONFIG), [])
    with pytest.raises(variant.StudyError, match="name of its own"):
        variant.write_variant(config, tmp_path / "variant" / "amp.toml", "amp")
    path = variant.write_variant(config, tmp_path / "variant" / "amp.toml", "amp-well")
    assert tomllib.loads(path.read_text())["name"] == "amp-well"
