# ----------------------------------------------------------------------------
# test_faults.py    planted faults still apply to the sources
# ----------------------------------------------------------------------------

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_planted_fault_is_listed_for_signoff():
    listed = {entry["patch"] for entry in tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())["fault"]}
    assert listed == {f"tests/faults/{path.name}" for path in FAULTS}


@pytest.mark.parametrize("path", FAULTS, ids=lambda path: path.stem)
def test_a_planted_fault_says_so_and_applies_to_the_sources(path):
    assert path.read_text().startswith("Deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("the patch command is missing")
    applied = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-s", "-i", str(path)], cwd=ROOT, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr


def test_a_fault_that_no_longer_matches_the_sources_is_refused(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("Deliberate test bug\n\n--- a/xschem/strongarm.sch\n+++ b/xschem/strongarm.sch\n"
                     "@@ -1,1 +1,1 @@\n-no such line in the cell\n+another\n")
    applied = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-s", "-i", str(stale)], cwd=ROOT, capture_output=True,
                             text=True)
    assert applied.returncode != 0
