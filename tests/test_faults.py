import dataclasses
import importlib.util
import shutil
import subprocess
import tomllib

import pytest

from truslew import sizing

SIZING = "design/ota/sizing.toml"
PATCHES = ("tail_halved", "cc_third")


def planted(root, tmp_path, name):
    """The sizing loader of a copy of the project with one fault patch applied."""
    if shutil.which("patch") is None:
        pytest.fail("the fault tests need patch on PATH")
    copy = tmp_path / "project"
    (copy / "truslew").mkdir(parents=True)
    shutil.copy(root / "truslew" / "sizing.py", copy / "truslew" / "sizing.py")
    result = subprocess.run(
        ["patch", "-p1", "--forward", "--batch", "-i", str(root / "tests" / "faults" / f"{name}.patch")],
        cwd=copy, capture_output=True, text=True, timeout=30,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    specification = importlib.util.spec_from_file_location(f"planted_{name}", copy / "truslew" / "sizing.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# the planted loader's classes are its own, so devices are compared by their fields
def fields(item):
    return dataclasses.astuple(item)


@pytest.mark.parametrize("name", PATCHES)
def test_patch_says_it_is_a_test_bug(root, name):
    first = (root / "tests" / "faults" / f"{name}.patch").read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


@pytest.mark.parametrize("name", PATCHES)
def test_patch_touches_only_the_loader(root, name):
    text = (root / "tests" / "faults" / f"{name}.patch").read_text()
    touched = [line.split()[1] for line in text.splitlines() if line.startswith(("--- ", "+++ "))]
    assert touched == ["a/truslew/sizing.py", "b/truslew/sizing.py"]


def test_tail_halved(root, tmp_path):
    clean = sizing.load(SIZING)
    faulty = planted(root, tmp_path, "tail_halved").load(SIZING)
    assert faulty.devices["M5"].w == pytest.approx(clean.devices["M5"].w / 2)
    assert faulty.devices["M5"].fingers == clean.devices["M5"].fingers // 2
    assert faulty.devices["M5"].l == clean.devices["M5"].l
    for name in sizing.DEVICE_NAMES:
        if name != "M5":
            assert fields(faulty.devices[name]) == fields(clean.devices[name])
    assert (fields(faulty.rz), fields(faulty.cc)) == (fields(clean.rz), fields(clean.cc))


def test_cc_cut_to_a_third(root, tmp_path):
    clean = sizing.load(SIZING)
    faulty = planted(root, tmp_path, "cc_third").load(SIZING)
    assert faulty.cc.value == pytest.approx(clean.cc.value / 3)
    assert faulty.cc.w * faulty.cc.l == pytest.approx(clean.cc.w * clean.cc.l / 3)
    assert {name: fields(device) for name, device in faulty.devices.items()} == {
        name: fields(device) for name, device in clean.devices.items()
    }
    assert fields(faulty.rz) == fields(clean.rz)


def test_the_committed_sizing_is_left_alone(root, tmp_path):
    before = (root / SIZING).read_bytes()
    planted(root, tmp_path, "tail_halved").load(SIZING)
    assert (root / SIZING).read_bytes() == before
    assert tomllib.loads(before.decode())["device"]["M5"]["fingers"] == sizing.load(SIZING).devices["M5"].fingers


# the layout fault
def test_opened_nz_says_it_is_a_test_bug_and_touches_only_the_top_cell(root):
    text = (root / "tests" / "faults" / "opened_nz.patch").read_text()
    assert text.splitlines()[0].lower().startswith("deliberate test bug")
    touched = [line.split()[1] for line in text.splitlines() if line.startswith(("--- ", "+++ "))]
    assert touched == ["a/truslew/layout/ota.py", "b/truslew/layout/ota.py"]


def test_opened_nz_drops_only_the_stack_under_r_z(root, tmp_path):
    copy = tmp_path / "project"
    (copy / "truslew" / "layout").mkdir(parents=True)
    shutil.copy(root / "truslew" / "layout" / "ota.py", copy / "truslew" / "layout" / "ota.py")
    result = subprocess.run(
        ["patch", "-p1", "--forward", "--batch", "-i", str(root / "tests" / "faults" / "opened_nz.patch")],
        cwd=copy, capture_output=True, text=True, timeout=30,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    before = (root / "truslew" / "layout" / "ota.py").read_text().splitlines()
    after = (copy / "truslew" / "layout" / "ota.py").read_text().splitlines()
    removed = [line.strip() for line in before if line not in after]
    assert removed == ['build.stack("Metal2", "Metal4", low_landing)']
