import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seq_bench.sv"
MODEL = ROOT / "model" / "gleam_antenna.sv"
RTL = ROOT / "rtl" / "seq.sv"
SUMMARY = re.compile(r"^seq_bench: (\d+) checks of the mode, (\d+) of the gain", re.M)
FAILURES = re.compile(r"^failures = (\d+)$", re.M)


def run_bench(rtl, workdir, dwell=2):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    image = Path(workdir) / f"seq_bench_{dwell}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-P", f"seq_bench.DWELL={dwell}",
         "-s", "seq_bench", "-o", str(image), str(BENCH), str(MODEL), str(rtl)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    summary = SUMMARY.findall(run.stdout)
    failures = FAILURES.findall(run.stdout)
    assert run.returncode == 0 and len(summary) == 1 and len(failures) == 1, run.stdout[-2000:] + run.stderr
    return int(summary[0][0]), int(failures[0]), run.stdout


@pytest.mark.parametrize("dwell", [2, 3])
def test_bench_passes(tmp_path, dwell):
    checks, failures, output = run_bench(RTL, tmp_path, dwell)
    reported = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert failures == 0 and not reported, "\n".join(reported[:20])
    assert checks > 2500


def test_zero_dwell_is_refused(tmp_path):
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-P", "seq.DWELL=0", "-s", "seq", "-o", str(tmp_path / "seq.vvp"), str(RTL)],
        capture_output=True, text=True)
    assert compiled.returncode != 0
    assert "DWELL must be at least one clock" in compiled.stdout + compiled.stderr
