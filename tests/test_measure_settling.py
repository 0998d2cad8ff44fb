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
OFF = 0.01 * FINAL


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


def made(at, tau, final=FINAL):
    return lambda after: np.where(
        after < at, OFF, final * (1 - np.exp(-np.clip(after - at, 0.0, None) / tau)) + OFF)


def with_dip(envelope, start, stop, depth):
    return lambda after: envelope(after) * np.where((after >= start) & (after < stop), depth, 1.0)


def ringing(tau, period):
    return lambda after: FINAL * (1 - np.exp(-after / tau) * np.cos(2 * np.pi * after / period))


def last_outside(envelope, stop=350e-9):
    after = np.linspace(0.0, stop, 700001)
    ratio = envelope(after) / FINAL
    return after[(ratio > BAND) | (ratio < 1 / BAND)][-1] * 1e9


def write(folder, data, name="turn.dat"):
    path = folder / name
    waveform.write(path, data)
    return path


def measure(path, edge="rise", name="to_tx_ns", **options):
    return settling.measure(path, FREQ, VDD, edge, name, 1.0, **options)


# known envelopes

def test_rising_envelope(tmp_path):
    path = write(tmp_path, record(rising(10e-9)))
    result = measure(path)
    expected = 10 * math.log(1 / (1 - 1 / BAND))
    assert expected == pytest.approx(44.70, abs=0.01)
    assert result["to_tx_ns"] == pytest.approx(expected, abs=0.5)
    assert result["to_tx_final_gain_db"] == pytest.approx(20 * math.log10(2 * FINAL), abs=0.01)


def test_falling_edge(tmp_path):
    path = write(tmp_path, record(rising(20e-9), direction="fall"))
    result = measure(path, edge="fall", name="to_rx_ns")
    expected = 20 * math.log(1 / (1 - 1 / BAND))
    assert sorted(result) == ["to_rx_final_gain_db", "to_rx_ns"]
    assert result["to_rx_ns"] == pytest.approx(expected, abs=0.5)


def test_make_after_dwell(tmp_path):
    path = write(tmp_path, record(made(160e-9, 5e-9)))
    expected = 160 + 5 * math.log(1 / (1 - 1 / BAND))
    assert measure(path)["to_tx_ns"] == pytest.approx(expected, abs=0.5)


def test_late_dip(tmp_path):
    envelope = with_dip(rising(10e-9), 100e-9, 110e-9, 0.9)
    result = measure(write(tmp_path, record(envelope)))
    assert last_outside(envelope) == pytest.approx(110, abs=0.01)
    assert result["to_tx_ns"] == pytest.approx(110, abs=0.5)


def test_overshoot(tmp_path):
    envelope = ringing(20e-9, 40e-9)
    result = measure(write(tmp_path, record(envelope)))
    expected = last_outside(envelope)
    assert 80 < expected < 90
    assert result["to_tx_ns"] == pytest.approx(expected, abs=0.5)


def test_on_level_is_an_option(tmp_path):
    path = write(tmp_path, record(made(160e-9, 5e-9, final=0.25)))
    result = measure(path, on_gain_db=-8.0)
    assert result["to_tx_final_gain_db"] == pytest.approx(20 * math.log10(0.5 + 2 * OFF), abs=0.01)
    with pytest.raises(MeasureError, match="below the on level of -3 dB"):
        measure(path)


# records that must fail

@pytest.mark.parametrize("level", [OFF, FINAL])
def test_never_turns_fails(tmp_path, level):
    path = write(tmp_path, record(lambda after: np.full_like(after, level)))
    with pytest.raises(MeasureError, match="not seen to make" if level == OFF else "no turn"):
        measure(path)


def test_record_ends_before_make_fails(tmp_path):
    path = write(tmp_path, record(made(160e-9, 5e-9), stop=EDGE + 150e-9))
    with pytest.raises(MeasureError, match="final gain of out is -40.9"):
        measure(path)


def test_final_gain_too_low_fails(tmp_path):
    path = write(tmp_path, record(made(160e-9, 5e-9, final=0.34)))
    with pytest.raises(MeasureError, match="final gain of out is -3.23"):
        measure(path)

    path = write(tmp_path, record(made(160e-9, 5e-9, final=0.36)))
    assert measure(path)["to_tx_final_gain_db"] == pytest.approx(-2.745, abs=0.01)


def test_wrong_edge_fails(tmp_path):
    path = write(tmp_path, record(rising(10e-9)))
    with pytest.raises(MeasureError, match="0 fall crossings"):
        measure(path, edge="fall", name="to_rx_ns")


def test_second_edge_fails(tmp_path):
    path = write(tmp_path, record(rising(10e-9), edges=(EDGE, 100e-9, 150e-9)))
    with pytest.raises(MeasureError, match="2 rise crossings"):
        measure(path)


def test_not_shown_to_settle_fails(tmp_path):
    path = write(tmp_path, record(rising(10e-9), stop=EDGE + 50e-9))
    with pytest.raises(MeasureError, match="not shown to settle"):
        measure(path)


def test_no_final_tone_fails(tmp_path):
    data = record(rising(10e-9))
    data["out"] = np.zeros_like(data["out"])
    with pytest.raises(MeasureError, match="final amplitude"):
        measure(write(tmp_path, data))


def test_missing_column_fails(tmp_path):
    data = record(rising(10e-9))
    del data["mode"]
    with pytest.raises(MeasureError, match="no column mode"):
        measure(write(tmp_path, data))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure(tmp_path / "turn.dat")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, record(rising(10e-9)))
    lines = path.read_text().splitlines()
    lines[2000] += " 0.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 2001"):
        measure(path)


# command line

def run_cli(folder, src_amp=("--src-amp", "1.0")):
    return subprocess.run(
        [sys.executable, "-m", "measure.settling", "--dir", str(folder), "--file", "turn.dat",
         "--freq", str(FREQ), "--vdd", str(VDD), "--edge", "rise", "--name", "to_tx_ns",
         *src_amp],
        cwd=ROOT, capture_output=True, text=True)


def test_cli(tmp_path):
    write(tmp_path, record(rising(10e-9)))
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["to_tx_ns", "to_tx_final_gain_db"]


@pytest.mark.parametrize("fault", ["missing file", "garbled line", "missing column",
                                   "no source amplitude", "never turns"])
def test_cli_fails(tmp_path, fault):
    data = record(rising(10e-9))
    if fault == "missing column":
        del data["out"]
    if fault == "never turns":
        data = record(lambda after: np.full_like(after, OFF))
    if fault != "missing file":
        path = write(tmp_path, data)
    if fault == "garbled line":
        path.write_text(path.read_text().replace("e+00", "e+0o", 1))
    result = run_cli(tmp_path, () if fault == "no source amplitude" else ("--src-amp", "1.0"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
