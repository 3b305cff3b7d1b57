import subprocess
import tomllib

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_patch_is_a_fault_entry():
    entries = tomllib.loads((ROOT / "signoff" / "tunable_ota.toml").read_text())["fault"]
    assert sorted(ROOT / entry["patch"] for entry in entries) == PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_patch_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout
