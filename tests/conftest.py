from pathlib import Path

import pytest

from truslew import limits, pending, predict

ROOT = Path(__file__).resolve().parents[1]


# Paths in netlist headers are taken as given, so every test runs from the repository root.
@pytest.fixture
def root(monkeypatch):
    monkeypatch.chdir(ROOT)
    return ROOT


@pytest.fixture
def spec(root):
    return limits.load("signoff/ota.toml")


# Tables and passive values, loaded once for every test that predicts.
@pytest.fixture(scope="session")
def models():
    try:
        return predict.Models.load(ROOT / "build" / "tables", ROOT / "build" / "passives")
    except predict.PredictError as error:
        pytest.fail(f"{error}; run `make tables passives` before `make test`")


@pytest.fixture
def own_case():
    """Judge one own case: a failure listed in signoff/pending as truslew:miss/NAME is shown, not failed."""

    def judge(name, passed, message):
        key = pending.miss_key(name)
        listed = pending.is_listed(pending.keys(ROOT / "signoff" / "pending"), name)
        if passed and listed:
            pytest.fail(f"{name} passes, so the row {key} must leave signoff/pending")
        if not passed:
            if listed:
                pytest.xfail(f"listed miss {key}: {message}")
            pytest.fail(f"{message} (not listed as {key})")

    return judge
