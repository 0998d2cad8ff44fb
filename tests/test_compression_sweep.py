import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "compression_sweep.py"
DRIVES = (12, 16, 20, 22, 23, 24, 25, 26)
SMALL_GAIN = -0.5


def corner_folder(runs, corner, compression, extra=""):
    folder = runs / "compression_sweep" / corner
    folder.mkdir(parents=True)
    lines = [f"gain_small_db = {SMALL_GAIN}"]
    for dbm, lost in zip(DRIVES, compression):
        lines += [f"gain_{dbm}dbm_db = {SMALL_GAIN - lost}", f"compression_{dbm}dbm_db = {lost}"]
    (folder / "post.log").write_text("\n".join(lines) + "\n" + extra)
    return folder


def run(runs, output, corners="tt,ff_hot"):
    return subprocess.run([sys.executable, str(SCRIPT), "--runs", str(runs), "--corners", corners,
                           "-o", str(output)], capture_output=True, text=True)


def p1db_line(output, corner):
    text = (output / f"compression_{corner}.txt").read_text()
    return [line for line in text.splitlines() if line.startswith("input P1dB")][0]


# interpolation between the bracketing drives

def test_p1db_between_drives(tmp_path):
    runs = tmp_path / "spec"
    corner_folder(runs, "tt", (0.01, 0.02, 0.1, 0.3, 0.5, 0.8, 1.2, 1.7))
    corner_folder(runs, "ff_hot", (0.01, 0.03, 0.2, 0.6, 1.0, 1.4, 1.9, 2.5))
    done = run(runs, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert p1db_line(tmp_path / "out", "tt") == "input P1dB: 24.50 dBm"
    assert p1db_line(tmp_path / "out", "ff_hot") == "input P1dB: 23.00 dBm"


def test_p1db_uneven_step(tmp_path):
    runs = tmp_path / "spec"
    corner_folder(runs, "tt", (0.01, 0.05, 0.8, 1.6, 2.0, 2.5, 3.0, 3.5))
    done = run(runs, tmp_path / "out", corners="tt")
    assert done.returncode == 0, done.stderr
    assert p1db_line(tmp_path / "out", "tt") == "input P1dB: 20.50 dBm"


def test_first_crossing_counts(tmp_path):
    runs = tmp_path / "spec"
    corner_folder(runs, "tt", (0.01, 0.02, 0.1, 0.6, 1.1, 0.9, 1.5, 2.0))
    done = run(runs, tmp_path / "out", corners="tt")
    assert done.returncode == 0, done.stderr
    assert p1db_line(tmp_path / "out", "tt") == "input P1dB: 22.80 dBm"


def test_curve_file(tmp_path):
    runs = tmp_path / "spec"
    compression = (0.011, 0.019, 0.107, 0.3, 0.5, 0.827, 1.2, 1.7)
    corner_folder(runs, "tt", compression)
    done = run(runs, tmp_path / "out", corners="tt")
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in (tmp_path / "out" / "compression_tt.txt").read_text().splitlines()
            if line.split() and line.split()[0].isdigit()]
    assert [int(row[0]) for row in rows] == list(DRIVES)
    assert [float(row[1]) for row in rows] == pytest.approx([SMALL_GAIN - lost for lost in compression])
    assert [float(row[2]) for row in rows] == pytest.approx(compression)


# a sweep that does not bracket 1 dB

def test_above_the_sweep(tmp_path):
    runs = tmp_path / "spec"
    corner_folder(runs, "tt", (0.01, 0.02, 0.1, 0.3, 0.5, 0.7, 0.85, 0.99))
    corner_folder(runs, "ff_hot", (0.01, 0.03, 0.2, 0.6, 1.0, 1.4, 1.9, 2.5))
    done = run(runs, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert p1db_line(tmp_path / "out", "tt") == "input P1dB: above 26 dBm"
    summary = (tmp_path / "out" / "summary.md").read_text()
    row = [line for line in summary.splitlines() if line.startswith("| tt ")][0]
    assert row.rstrip().endswith("| 0.990 | above 26 |")


def test_below_the_sweep(tmp_path):
    runs = tmp_path / "spec"
    corner_folder(runs, "tt", (1.2, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5))
    done = run(runs, tmp_path / "out", corners="tt")
    assert done.returncode == 0, done.stderr
    assert p1db_line(tmp_path / "out", "tt") == "input P1dB: below 12 dBm"


# runs that must fail

def test_missing_corner_fails(tmp_path):
    runs = tmp_path / "spec"
    corner_folder(runs, "tt", (0.01,) * 8)
    done = run(runs, tmp_path / "out")
    assert done.returncode != 0 and "ff_hot does not exist" in done.stderr
    assert not (tmp_path / "out").exists()


def test_missing_log_fails(tmp_path):
    runs = tmp_path / "spec"
    folder = corner_folder(runs, "tt", (0.01,) * 8)
    (folder / "post.log").unlink()
    done = run(runs, tmp_path / "out", corners="tt")
    assert done.returncode != 0 and "post.log does not exist" in done.stderr


def test_missing_drive_fails(tmp_path):
    runs = tmp_path / "spec"
    folder = corner_folder(runs, "tt", (0.01,) * 8)
    log = folder / "post.log"
    log.write_text(log.read_text().replace("compression_24dbm_db = 0.01\n", ""))
    done = run(runs, tmp_path / "out", corners="tt")
    assert done.returncode != 0 and "compression_24dbm_db" in done.stderr


@pytest.mark.parametrize("line", ["compression_25dbm_db = lots", "compression_25dbm_db = nan",
                                  "measure.compression_sweep: no column out"])
def test_garbled_log_fails(tmp_path, line):
    runs = tmp_path / "spec"
    corner_folder(runs, "tt", (0.01,) * 8, extra=line + "\n")
    done = run(runs, tmp_path / "out", corners="tt")
    assert done.returncode != 0 and repr(line) in done.stderr
    assert not (tmp_path / "out").exists()
