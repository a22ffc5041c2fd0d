# ==============================================================================
#  test_faults.py
#  Planted faults say what they are and still apply
# ==============================================================================

import pathlib
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def faults():
    with open(ROOT / "signoff" / "ulualf.toml", "rb") as handle:
        return [fault["patch"] for fault in tomllib.load(handle).get("fault", []) if "patch" in fault]


def test_the_configuration_plants_at_least_one_fault():
    assert faults()


@pytest.mark.parametrize("patch", faults())
def test_fault_opens_by_saying_it_is_deliberate(patch):
    first = (ROOT / patch).read_text().splitlines()[0].lower()
    assert "deliberate test bug" in first


@pytest.mark.parametrize("patch", faults())
def test_fault_applies_to_a_copy_and_changes_it(patch, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "ip", copy / "ip")
    before = {path.name: path.read_text() for path in (copy / "ip").iterdir()}
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=copy, check=True)
    after = {path.name: path.read_text() for path in (copy / "ip").iterdir()}
    assert before != after
    assert (ROOT / "ip").is_dir() and all((ROOT / "ip" / name).read_text() == text for name, text in before.items())
