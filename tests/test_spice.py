import subprocess
import sys

import pytest

from truslew import spice

DIVIDER = """* divider
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
print v(out)
.endc
.end
"""

UNKNOWN_MODEL = """* unknown model
v1 d 0 1
m1 d d 0 0 no_such_model w=1u l=1u
.control
op
.endc
.end
"""


def run(root, deck):
    return subprocess.run(
        [sys.executable, "-m", "truslew.spice", str(deck)],
        cwd=root,
        stdout=subprocess.PIPE,
        stderr=subprocess.PIPE,
        text=True,
    )


def write_deck(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    return deck


# The decks lie in tmp_path and the runner starts in the repository root, to show that
# ngspice runs in the deck's own folder.
def test_clean_deck_writes_its_log_and_passes(root, tmp_path):
    deck = write_deck(tmp_path, "divider.sp", DIVIDER)
    result = run(root, deck)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert (tmp_path / ".spiceinit").is_file()
    assert "v(out) = 5.000000e-01" in (tmp_path / "divider.out").read_text()


def test_deck_with_an_error_fails_with_one_line(root, tmp_path):
    deck = write_deck(tmp_path, "unknown.sp", UNKNOWN_MODEL)
    result = run(root, deck)
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"truslew.spice: {deck}: ngspice reports")
    assert "no_such_model" in (tmp_path / "unknown.out").read_text()


def test_missing_deck_fails_with_one_line(root, tmp_path):
    deck = tmp_path / "missing.sp"
    result = run(root, deck)
    assert result.returncode != 0
    assert result.stderr.splitlines() == [f"truslew.spice: {deck}: deck not found"]
    assert not (tmp_path / ".spiceinit").exists()


# values and statements of netlist text

@pytest.mark.parametrize("text, expected", [("10k", 1e4), ("2.5MEG", 2.5e6), ("1.31037e-14", 1.31037e-14),
                                            ("3.4p", 3.4e-12), ("-4m", -4e-3), ("1mil", 25.4e-6)])
def test_value_reads_a_scale_suffix(text, expected):
    assert spice.value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "k", "1x", "1e", "1.2.3", "10 k", "nan"])
def test_garbled_value_fails(text):
    with pytest.raises(ValueError):
        spice.value(text)


def test_statements_join_continuations_and_skip_comments():
    lines = ["* title", "C1 a b", "+ 1f", "", "R1 a 0 1k", "* note", "X1 a b", "+ c model"]
    assert list(spice.statements(lines)) == [(1, 3, ["C1", "a", "b", "1f"]), (4, 5, ["R1", "a", "0", "1k"]),
                                             (6, 8, ["X1", "a", "b", "c", "model"])]
