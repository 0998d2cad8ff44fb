import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_is_found():
    assert len(PATCHES) >= 7


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_exactly_to_the_tree(patch):
    if shutil.which("patch") is None:
        pytest.fail("patch not found")
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")

    # a fault whose context has drifted would be planted with fuzz, or not at all
    result = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "-F0", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


def test_a_drifted_patch_is_refused(tmp_path):
    drifted = tmp_path / "drifted.patch"
    text = (ROOT / "tests" / "faults" / "tx_shunt_body_to_vss.patch").read_text()
    drifted.write_text(text.replace("pd=330.38", "pd=17.4"))
    result = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "-F0", "-i", str(drifted)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
