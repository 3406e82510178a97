import subprocess
import tomllib

import pytest

from conftest import ROOT

CONFIGS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
PATCHES = sorted({fault["patch"] for path in CONFIGS for fault in tomllib.loads(path.read_text()).get("fault", [])
                  if "patch" in fault})


def test_every_listed_patch_is_found():
    assert PATCHES
    assert all((ROOT / patch).is_file() for patch in PATCHES)


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_it_is_a_test_bug_and_applies(patch):
    text = (ROOT / patch).read_text()
    assert text.startswith("Deliberate test bug")
    run = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-s"], input=text, cwd=ROOT, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr
