from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# Paths in netlist headers are taken as given, so every test runs from the repository root.
@pytest.fixture
def root(monkeypatch):
    monkeypatch.chdir(ROOT)
    return ROOT


def pending_keys():
    return {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.split()}


@pytest.fixture
def own_case():
    """Judge one own case: a failure listed in signoff/pending as truslew:miss/NAME is shown, not failed."""

    def judge(name, passed, message):
        key = f"truslew:miss/{name}"
        listed = key in pending_keys()
        if passed and listed:
            pytest.fail(f"{name} passes, so the row {key} must leave signoff/pending")
        if not passed:
            if listed:
                pytest.xfail(f"listed miss {key}: {message}")
            pytest.fail(f"{message} (not listed as {key})")

    return judge
