import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_sweep.py"


def corner_folder(runs, corner, gains, loss=0.5, p1db=24.0):
    folder = runs / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"model_tx_il_db = {loss}\np1db_dbm = {p1db}\n")
    dbm = np.arange(-10, 40.01, 0.5)
    lines = ["# available input dBm, gain dB"] + [f"{p:.3f} {g:.6f}" for p, g in zip(dbm, gains(dbm))]
    (folder / "model_sweep.txt").write_text("\n".join(lines) + "\n")


def run(runs, output, corners="tt,ff_hot"):
    return subprocess.run([sys.executable, str(SCRIPT), "--runs", str(runs), "--corners", corners,
                           "-o", str(output)], capture_output=True, text=True)


def test_compression_against_small_signal(tmp_path):
    runs = tmp_path / "spec"
    corner_folder(runs, "tt", lambda dbm: -0.5 - np.maximum(dbm - 20, 0) * 0.25)
    corner_folder(runs, "ff_hot", lambda dbm: -0.6 - np.maximum(dbm - 10, 0) * 0.1, loss=0.6, p1db=20.0)
    done = run(runs, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    rows = {line.split("|")[1].strip(): line for line in done.stdout.splitlines() if line.startswith("| tt")
            or line.startswith("| ff_hot")}
    assert [float(x) for x in rows["tt"].split("|")[3:7]] == pytest.approx([0, 0, 0, 1.25])
    assert [float(x) for x in rows["ff_hot"].split("|")[3:7]] == pytest.approx([0, 0.2, 0.8, 1.5])
    curve = np.loadtxt(tmp_path / "out" / "compression_ff_hot.txt")
    assert curve[0, 0] == 0 and curve[-1, 0] == 25
    assert curve[-1, 2] == pytest.approx(1.5)


def test_missing_corner_and_short_sweep_fail(tmp_path):
    runs = tmp_path / "spec"
    corner_folder(runs, "tt", lambda dbm: -0.5 + 0 * dbm)
    done = run(runs, tmp_path / "out")
    assert done.returncode != 0 and "ff_hot" in done.stderr
    sweep = runs / "model" / "tt" / "model_sweep.txt"
    sweep.write_text("\n".join(sweep.read_text().splitlines()[:40]) + "\n")
    done = run(runs, tmp_path / "out", corners="tt")
    assert done.returncode != 0 and "covers" in done.stderr


def test_garbled_log_fails(tmp_path):
    runs = tmp_path / "spec"
    corner_folder(runs, "tt", lambda dbm: -0.5 + 0 * dbm)
    (runs / "model" / "tt" / "command.log").write_text("model_tx_il_db = 0.5\np1db_dbm = lots\n")
    done = run(runs, tmp_path / "out", corners="tt")
    assert done.returncode != 0 and "not a number" in done.stderr
