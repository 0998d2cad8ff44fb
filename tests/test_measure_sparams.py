import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, sparams

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "measure_switch.s3p"


def loss(magnitude):
    return -20 * math.log10(magnitude)


def write_touchstone(path, points):
    lines = ["# Hz S RI R 50"]
    for freq, matrix in points:
        for row, values in enumerate(matrix):
            pairs = "  ".join(f"{value.real:.9e} {value.imag:.9e}" for value in values)
            lines.append(f"{freq:.9e}  {pairs}" if row == 0 else pairs)
    path.write_text("\n".join(lines) + "\n")


def matrix(ant_from_tx, rx_from_ant):
    # rows are b at ant, tx, rx and columns are a at ant, tx, rx
    return np.array([[0.1, ant_from_tx, 0.1],
                     [0.5, 0.1, 0.05],
                     [rx_from_ant, 0.05, 0.2]], dtype=complex)


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "measure.sparams", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# known matrix

def test_case_file_tx():
    result = sparams.measure(CASE, "tx")
    assert result["tx_il_db"] == pytest.approx(loss(0.9), abs=1e-6)
    assert result["iso_ant_rx_db"] == pytest.approx(40.0, abs=1e-6)
    assert result["tx_il_band_db"] == pytest.approx(loss(0.85), abs=1e-6)
    assert result["iso_band_db"] == pytest.approx(loss(0.03), abs=1e-6)


def test_case_file_rx():
    result = sparams.measure(CASE, "rx")
    assert result == pytest.approx({"rx_il_db": 40.0, "rx_il_band_db": 40.0})


# band extremes in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_band_worst_in_both_orders(tmp_path, order):
    freqs = [2.40e9, 2.45e9, 2.50e9]
    through = [0.85, 0.9, 0.88][::order]
    leak = [0.02, 0.01, 0.03][::order]
    path = tmp_path / "tx.s3p"
    write_touchstone(path, [(f, matrix(t, l)) for f, t, l in zip(freqs, through, leak)])
    result = sparams.measure(path, "tx")
    assert result["tx_il_db"] == pytest.approx(loss(0.9))
    assert result["tx_il_band_db"] == pytest.approx(loss(0.85))
    assert result["iso_band_db"] == pytest.approx(loss(0.03))

    path = tmp_path / "rx.s3p"
    rx_through = [0.8, 0.9, 0.85][::order]
    write_touchstone(path, [(f, matrix(0.01, t)) for f, t in zip(freqs, rx_through)])
    result = sparams.measure(path, "rx")
    assert result["rx_il_db"] == pytest.approx(loss(0.9))
    assert result["rx_il_band_db"] == pytest.approx(loss(0.8))


# inputs that must fail

def test_no_point_at_center_fails(tmp_path):
    path = tmp_path / "tx.s3p"
    write_touchstone(path, [(2.40e9, matrix(0.9, 0.01)), (2.45e9 + 2e3, matrix(0.9, 0.01))])
    with pytest.raises(MeasureError, match="no point at 2.45 GHz"):
        sparams.measure(path, "tx")


def test_point_within_a_kilohertz_is_taken(tmp_path):
    path = tmp_path / "tx.s3p"
    write_touchstone(path, [(2.45e9 - 500, matrix(0.5, 0.01))])
    assert sparams.measure(path, "tx")["tx_il_db"] == pytest.approx(loss(0.5))


def broken(text):
    lines = text.splitlines()
    return {
        "garbled": text.replace("0.006 0.008", "0.0x6 0.008"),
        "short line": text.replace("0.006 0.008", "0.006"),
        "truncated": "\n".join(lines[:-1]),
        "empty": "",
        "no points": lines[1],
    }


@pytest.mark.parametrize("case", sorted(broken(CASE.read_text())))
def test_broken_file_fails(tmp_path, case):
    text = broken(CASE.read_text())[case]
    assert text != CASE.read_text()
    path = tmp_path / "tx.s3p"
    path.write_text(text)
    with pytest.raises(MeasureError):
        sparams.measure(path, "tx")


def test_two_port_file_fails(tmp_path):
    path = tmp_path / "tx.s2p"
    path.write_text("# Hz S RI R 50\n2.45e9 0 0 1 0 1 0 0 0\n")
    with pytest.raises(MeasureError, match="not 3"):
        sparams.measure(path, "tx")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        sparams.measure(tmp_path / "tx.s3p", "tx")


# command line

def test_cli_reads_run_folder(tmp_path):
    shutil.copy(CASE, tmp_path / "tx.s3p")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_cli("--mode", "tx", env=env)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["tx_il_db", "iso_ant_rx_db", "tx_il_band_db", "iso_band_db"]
    assert printed["iso_ant_rx_db"] == pytest.approx(40.0)


def test_cli_fails_on_bad_input(tmp_path):
    path = tmp_path / "rx.s3p"
    path.write_text(broken(CASE.read_text())["garbled"])
    for args in (["--mode", "rx", "--dir", str(tmp_path)],
                 ["--mode", "tx", "--dir", str(tmp_path)],
                 ["--mode", "rx", "--dir", str(tmp_path / "absent")]):
        result = run_cli(*args)
        assert result.returncode != 0
        assert result.stdout == ""
        assert len(result.stderr.strip().splitlines()) == 1


def test_cli_without_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_cli("--mode", "tx", env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
