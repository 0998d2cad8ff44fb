import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, compression, waveform

ROOT = Path(__file__).resolve().parents[1]
FREQ = 2.45e9
CYCLES = 20
SHARES = {"txsh": (0.25, 0.30, 0.45), "rxser": (0.40, 0.35, 0.25)}
TOP = 1.2


def uneven_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - step / 2], stop)


def fundamental(amplitude, clip):
    angle = math.asin(min(clip / amplitude, 1.0))
    return 2 * amplitude / math.pi * (angle + math.sin(angle) * math.cos(angle))


def sine_record(drive, clip=np.inf, stacks=False):
    time = uneven_time(40 / FREQ, 1 / (25 * FREQ))
    wave = np.sin(2 * np.pi * FREQ * time)
    src = drive * wave
    out = np.clip(src / 2, -clip, clip)

    # the first cycles differ, so a fit over the whole record shows
    early = time < 15 / FREQ
    out[early] *= 0.5
    record = {"time": time, "src": src, "out": out}
    if not stacks:
        return record

    # each device takes a fixed part of the stack voltage
    top = TOP * wave
    for stack, shares in SHARES.items():
        bottom = np.zeros_like(top)
        for index, share in enumerate(shares, start=1):
            drain = bottom + share * top
            record[f"{stack}{index}_d"] = drain
            record[f"{stack}{index}_g"] = bottom + 0.7 * (drain - bottom)
            record[f"{stack}{index}_s"] = bottom
            record[f"{stack}{index}_b"] = bottom + 0.2 * (drain - bottom) - 0.05
            bottom = drain
    record["txsh2_g"][early] += 5.0
    return record


def write_pair(folder, large=None, small=None):
    waveform.write(folder / "small.dat", small or sine_record(0.02))
    waveform.write(folder / "large.dat", large or sine_record(2.0, clip=0.5, stacks=True))
    return folder / "small.dat", folder / "large.dat"


def window_peaks(time):
    inside = time >= time[-1] - CYCLES / FREQ
    top = TOP * np.sin(2 * np.pi * FREQ * time[inside])
    return top.max(), -top.min()


# gain and compression

def test_clipped_sine(tmp_path):
    result = compression.measure(*write_pair(tmp_path), FREQ, CYCLES)
    expected = 20 * math.log10(fundamental(1.0, 0.5))
    assert expected == pytest.approx(-4.3077, abs=1e-3)
    assert result["gain_small_db"] == pytest.approx(0.0, abs=0.01)
    assert result["gain_large_db"] == pytest.approx(expected, abs=0.01)
    assert result["compression_db"] == pytest.approx(-expected, abs=0.01)


def test_expansion_is_negative(tmp_path):
    small = sine_record(0.02, clip=0.005)
    large = sine_record(4.0)
    result = compression.measure(*write_pair(tmp_path, large=large, small=small), FREQ, CYCLES)
    assert result["compression_db"] == pytest.approx(
        20 * math.log10(fundamental(0.01, 0.005) / 0.01), abs=0.01)


# stacked devices

def test_device_peaks_and_shares(tmp_path):
    small_path, large_path = write_pair(tmp_path)
    result = compression.measure(small_path, large_path, FREQ, CYCLES)
    positive, negative = window_peaks(waveform.read(large_path)["time"])
    for stack, shares in SHARES.items():
        for index, share in enumerate(shares, start=1):
            device = f"{stack}{index}"
            rise, fall = share * positive, share * negative
            assert result[f"{device}_vgs_peak"] == pytest.approx(0.7 * rise, rel=1e-6)
            assert result[f"{device}_vgd_peak"] == pytest.approx(0.3 * fall, rel=1e-6)
            assert result[f"{device}_vbs_peak"] == pytest.approx(0.2 * rise - 0.05, rel=1e-6)
            assert result[f"{device}_vbd_peak"] == pytest.approx(0.8 * fall - 0.05, rel=1e-6)
            assert result[f"{device}_share"] == pytest.approx(share, rel=1e-6)
    assert result["txsh_worst_share"] == pytest.approx(0.45, rel=1e-6)
    assert result["rxser_worst_share"] == pytest.approx(0.40, rel=1e-6)
    for stack, shares in SHARES.items():
        worst = max(0.8 * share * negative - 0.05 for share in shares)
        assert result[f"{stack}_worst_body_forward_v"] == pytest.approx(worst, rel=1e-6)


def test_no_stack_columns(tmp_path):
    result = compression.measure(*write_pair(tmp_path, large=sine_record(4.0)), FREQ, CYCLES)
    assert sorted(result) == ["compression_db", "gain_large_db", "gain_small_db"]


@pytest.mark.parametrize("column", ["rxser2_b", "txsh1_s"])
def test_missing_terminal_fails(tmp_path, column):
    large = sine_record(4.0, stacks=True)
    del large[column]
    with pytest.raises(MeasureError, match=column):
        compression.measure(*write_pair(tmp_path, large=large), FREQ, CYCLES)


def test_gap_in_stack_fails(tmp_path):
    large = sine_record(4.0, stacks=True)
    for terminal in "dgsb":
        del large[f"txsh2_{terminal}"]
    with pytest.raises(MeasureError, match="stack txsh"):
        compression.measure(*write_pair(tmp_path, large=large), FREQ, CYCLES)


# inputs that must fail

def test_short_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="shorter"):
        compression.measure(*write_pair(tmp_path), FREQ, 50)


def test_missing_column_fails(tmp_path):
    small = sine_record(0.02)
    del small["out"]
    with pytest.raises(MeasureError, match="no column out"):
        compression.measure(*write_pair(tmp_path, small=small), FREQ, CYCLES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        compression.measure(tmp_path / "small.dat", tmp_path / "large.dat", FREQ, CYCLES)


def test_garbled_line_fails(tmp_path):
    _, large_path = write_pair(tmp_path)
    lines = large_path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "q", 1)
    large_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 101"):
        compression.measure(tmp_path / "small.dat", large_path, FREQ, CYCLES)


# command line

def run_cli(folder):
    return subprocess.run(
        [sys.executable, "-m", "measure.compression", "--dir", str(folder),
         "--freq", str(FREQ), "--cycles", str(CYCLES)],
        cwd=ROOT, capture_output=True, text=True)


def test_cli(tmp_path):
    write_pair(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:3] == ["compression_db", "gain_small_db", "gain_large_db"]
    assert "rxser3_vbd_peak" in names and names[-1] == "txsh_worst_body_forward_v"


@pytest.mark.parametrize("fault", ["missing file", "garbled line", "missing column"])
def test_cli_fails(tmp_path, fault):
    small = sine_record(0.02)
    if fault == "missing column":
        del small["src"]
    write_pair(tmp_path, small=small)
    if fault == "missing file":
        (tmp_path / "large.dat").unlink()
    if fault == "garbled line":
        path = tmp_path / "small.dat"
        path.write_text(path.read_text().replace("e-", "e--", 1))
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
