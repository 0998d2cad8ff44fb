import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.seq_bench import read_figure

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "seq_no_dwell.patch"
PASSING = "failures = 0\nunknown_outputs = 0\n"


@pytest.fixture
def copy(tmp_path):
    """The files that the seq_bench command reads, in a copy of the project."""
    for tool in ("iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    root = tmp_path / "copy"
    for folder in ("rtl", "model", "measure"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (root / "benches").mkdir()
    for bench in ("seq_bench.sv", "seq_reset.sv"):
        shutil.copy(ROOT / "benches" / bench, root / "benches")
    (root / "run").mkdir()
    return root


def command(root, path=None):
    environment = dict(os.environ)
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, "-m", "measure.seq_bench", "--dir", "run"], cwd=root,
                          capture_output=True, text=True, env=environment)


def test_bench_passes_on_the_sequencer(copy):
    result = command(copy)
    assert result.returncode == 0, result.stderr
    assert result.stdout == PASSING
    assert "seq_bench: settled gains transmit -0.50" in result.stderr
    assert "receive -0.72" in result.stderr


def test_bench_catches_no_dwell(copy):
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(PATCH)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = command(copy)
    assert result.returncode == 0, result.stderr
    failures = re.fullmatch(r"failures = (\d+)\nunknown_outputs = 0\n", result.stdout)
    assert failures and int(failures.group(1)) > 0, result.stdout
    assert "made transmit after 1 clocks in isolate, expected 2" in result.stderr


def test_reset_test_catches_a_state_without_reset(copy, tmp_path):
    rtl = copy / "rtl" / "seq.sv"
    text = rtl.read_text()
    held = "    if (!rst_n) begin\n      state <= 2'b00;"
    assert text.count(held) == 1
    rtl.write_text(text.replace(held, "    if (1'b0) begin\n      state <= 2'b00;"))
    image = tmp_path / "seq_reset.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wno-timescale", "-s", "seq_reset", "-o", str(image),
         str(copy / "benches" / "seq_reset.sv"), str(copy / "model" / "gleam_antenna.sv"), str(rtl)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    # the four enables and both model outputs unknown at every check of all four cases
    checks = re.search(r"^seq_reset: 4 cases, (\d+) checks of 6 outputs", run.stdout, re.M)
    assert checks, run.stdout
    assert read_figure(run.stdout, "unknown_outputs") == 6 * int(checks.group(1))


def fake_tools(folder, outputs, status=0):
    """iverilog that does nothing, and vvp that prints outputs[top] and exits with status."""
    folder.mkdir()
    for top, text in outputs.items():
        (folder / f"{top}.txt").write_text(text)
    scripts = {
        "iverilog": "#!/bin/sh\nexit 0\n",
        "vvp": f"#!/bin/sh\ncat \"{folder}/$(basename \"$2\" .vvp).txt\"\nexit {status}\n",
    }
    for name, text in scripts.items():
        (folder / name).write_text(text)
        (folder / name).chmod(stat.S_IRWXU)
    return folder


GARBLED = [
    "",
    "failures =\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures: 0\n",
    "failures=0\n",
    "failures = 0 1\n",
    "failures = 0\nfailures = 0\n",
    "seq_bench: 0 checks\n",
]


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_bench_line_fails(copy, tmp_path, text):
    tools = fake_tools(tmp_path / "bin", {"seq_bench": text, "seq_reset": "unknown_outputs = 0\n"})
    result = command(copy, tools)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("seq_bench: seq_bench: ")


@pytest.mark.parametrize("text", ["", "unknown_outputs = 3 \nunknown_outputs = 0\n", "unknown_outputs = nan\n"])
def test_garbled_reset_line_fails(copy, tmp_path, text):
    tools = fake_tools(tmp_path / "bin", {"seq_bench": "failures = 0\n", "seq_reset": text})
    result = command(copy, tools)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("seq_bench: seq_reset: ")


def test_failed_run_fails(copy, tmp_path):
    tools = fake_tools(tmp_path / "bin", {"seq_bench": "failures = 0\n", "seq_reset": "unknown_outputs = 0\n"},
                       status=1)
    result = command(copy, tools)
    assert result.returncode != 0 and result.stdout == ""
    assert "vvp failed (1)" in result.stderr


def test_failed_compile_fails(copy):
    (copy / "benches" / "seq_reset.sv").unlink()
    result = command(copy)
    assert result.returncode != 0 and result.stdout == ""
    assert "iverilog failed" in result.stderr


def test_figures_are_read_as_printed():
    assert read_figure("FAIL 3.000 ns: something\nfailures = 12\n", "failures") == 12
    assert read_figure("  unknown_outputs = 7  \n", "unknown_outputs") == 7
    assert read_figure("failures = 3\nunknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_figures_are_refused(text):
    with pytest.raises(MeasureError):
        read_figure(text, "failures")
