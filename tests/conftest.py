from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# Paths in netlist headers are taken as given, so every test runs from the repository root.
@pytest.fixture
def root(monkeypatch):
    monkeypatch.chdir(ROOT)
    return ROOT
