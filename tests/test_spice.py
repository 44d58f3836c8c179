import subprocess
import sys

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
