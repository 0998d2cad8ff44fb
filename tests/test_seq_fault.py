import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_seq_bench import run_bench

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "seq_no_dwell.patch"


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.fixture
def patched(tmp_path):
    for tool in ("patch", "make", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    copy = tmp_path / "copy"
    (copy / "scripts").mkdir(parents=True)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copy(ROOT / "Makefile", copy)
    for script in ("seq_synth.tcl", "seq_spice.py"):
        shutil.copy(ROOT / "scripts" / script, copy / "scripts")

    before = digest(ROOT / "rtl" / "seq.sv")
    for extra in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", "--forward", *extra, "-i", str(PATCH)],
                                cwd=copy, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
    assert digest(ROOT / "rtl" / "seq.sv") == before
    assert digest(copy / "rtl" / "seq.sv") != before
    return copy


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_patched_design_builds(patched):
    result = subprocess.run(["make", "seq", f"PYTHON={sys.executable}"], cwd=patched,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (patched / "build" / "seq" / "seq.spice").is_file()


def test_bench_catches_no_dwell(patched, tmp_path):
    checks, failures, output = run_bench(patched / "rtl" / "seq.sv", tmp_path)
    assert failures > 0
    assert "after 1 clocks in isolate, expected 2" in output
