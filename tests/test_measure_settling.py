import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, settling, waveform

ROOT = Path(__file__).resolve().parents[1]
FREQ = 2.45e9
VDD = 1.8
EDGE = 50e-9
FINAL = 0.45
BAND = 10 ** (0.1 / 20)


def uneven_time(stop, step, seed=5):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - step / 2], stop)


def record(envelope, direction="rise", stop=400e-9, edges=(EDGE,)):
    time = uneven_time(stop, 1 / (20 * FREQ))
    low, high = (0.0, VDD) if direction == "rise" else (VDD, 0.0)

    # mode toggles at each edge with a 0.2 ns ramp
    knots, levels = [], []
    level = low
    for at in edges:
        knots += [at - 0.1e-9, at + 0.1e-9]
        levels += [level, high if level == low else low]
        level = levels[-1]
    mode = np.interp(time, knots, levels)

    after = np.clip(time - EDGE, 0.0, None)
    out = envelope(after) * np.cos(2 * np.pi * FREQ * time + 0.7)
    return {"time": time, "mode": mode, "out": out}


def rising(tau):
    return lambda after: FINAL * (1 - np.exp(-after / tau))


def falling(tau):
    return lambda after: FINAL * (1 + 2 * np.exp(-after / tau))


def write(folder, data, name="turn.dat"):
    path = folder / name
    waveform.write(path, data)
    return path


# known envelopes

def test_rising_envelope(tmp_path):
    path = write(tmp_path, record(rising(10e-9)))
    result = settling.measure(path, FREQ, VDD, "rise", "to_tx_ns", src_amp=1.0)
    expected = 10 * math.log(1 / (1 - 1 / BAND))
    assert expected == pytest.approx(44.70, abs=0.01)
    assert result["to_tx_ns"] == pytest.approx(expected, abs=0.5)
    assert result["to_tx_final_gain_db"] == pytest.approx(20 * math.log10(2 * FINAL), abs=0.01)


def test_falling_edge_and_envelope(tmp_path):
    path = write(tmp_path, record(falling(20e-9), direction="fall"))
    result = settling.measure(path, FREQ, VDD, "fall", "to_rx_ns")
    expected = 20 * math.log(2 / (BAND - 1))
    assert result == pytest.approx({"to_rx_ns": expected}, abs=0.5)


def test_settled_at_the_edge(tmp_path):
    path = write(tmp_path, record(lambda after: np.full_like(after, FINAL)))
    assert settling.measure(path, FREQ, VDD, "rise", "to_tx_ns")["to_tx_ns"] == 0.0


# records that must fail

def test_wrong_edge_fails(tmp_path):
    path = write(tmp_path, record(rising(10e-9)))
    with pytest.raises(MeasureError, match="0 fall crossings"):
        settling.measure(path, FREQ, VDD, "fall", "to_rx_ns")


def test_second_edge_fails(tmp_path):
    path = write(tmp_path, record(rising(10e-9), edges=(EDGE, 100e-9, 150e-9)))
    with pytest.raises(MeasureError, match="2 rise crossings"):
        settling.measure(path, FREQ, VDD, "rise", "to_tx_ns")


def test_not_shown_to_settle_fails(tmp_path):
    path = write(tmp_path, record(rising(10e-9), stop=EDGE + 50e-9))
    with pytest.raises(MeasureError, match="not shown to settle"):
        settling.measure(path, FREQ, VDD, "rise", "to_tx_ns")


def test_no_final_tone_fails(tmp_path):
    data = record(rising(10e-9))
    data["out"] = np.zeros_like(data["out"])
    with pytest.raises(MeasureError, match="final amplitude"):
        settling.measure(write(tmp_path, data), FREQ, VDD, "rise", "to_tx_ns")


def test_missing_column_fails(tmp_path):
    data = record(rising(10e-9))
    del data["mode"]
    with pytest.raises(MeasureError, match="no column mode"):
        settling.measure(write(tmp_path, data), FREQ, VDD, "rise", "to_tx_ns")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        settling.measure(tmp_path / "turn.dat", FREQ, VDD, "rise", "to_tx_ns")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, record(rising(10e-9)))
    lines = path.read_text().splitlines()
    lines[2000] += " 0.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 2001"):
        settling.measure(path, FREQ, VDD, "rise", "to_tx_ns")


# command line

def run_cli(folder):
    return subprocess.run(
        [sys.executable, "-m", "measure.settling", "--dir", str(folder), "--file", "turn.dat",
         "--freq", str(FREQ), "--vdd", str(VDD), "--edge", "rise", "--name", "to_tx_ns",
         "--src-amp", "1.0"],
        cwd=ROOT, capture_output=True, text=True)


def test_cli(tmp_path):
    write(tmp_path, record(rising(10e-9)))
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["to_tx_ns", "to_tx_final_gain_db"]


@pytest.mark.parametrize("fault", ["missing file", "garbled line", "missing column"])
def test_cli_fails(tmp_path, fault):
    data = record(rising(10e-9))
    if fault == "missing column":
        del data["out"]
    if fault != "missing file":
        path = write(tmp_path, data)
    if fault == "garbled line":
        path.write_text(path.read_text().replace("e+00", "e+0o", 1))
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
