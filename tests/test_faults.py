# ----------------------------------------------------------------------------
# test_faults.py: planted faults apply to the tree as it is
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS  = ROOT / "tests" / "faults"
CONFIGS = {"qcrit.toml": 3, "sample.toml": 1}
PATCHES = sorted(FAULTS.glob("*.patch"))


def test_every_patch_is_a_fault_of_a_configuration():
    named = []
    for name, count in CONFIGS.items():
        entries = tomllib.loads((ROOT / "signoff" / name).read_text())["fault"]
        assert len(entries) == count, f"{name} has {len(entries)} faults"
        named += [ROOT / entry["patch"] for entry in entries if "patch" in entry]
    assert sorted(named) == PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug:")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_tree(patch, extracted):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    targets = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)
    assert targets, f"{patch.name} names no file"
    for target in targets:
        assert (ROOT / target).is_file(), f"{patch.name} patches {target}, which does not exist"
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
