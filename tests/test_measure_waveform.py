from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, waveform

CASES = Path(__file__).resolve().parent / "cases"
NGSPICE = CASES / "measure_ngspice.dat"


def uneven_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - step / 2], stop)


# reader

def test_reads_ngspice_output():
    record = waveform.read(NGSPICE, ("src", "half"))
    assert list(record) == ["time", "src", "half"]
    assert len(record["time"]) == 308
    assert record["time"][-1] == pytest.approx(3e-9)
    assert np.max(record["half"]) == pytest.approx(0.5, rel=1e-3)


def broken_copies():
    lines = NGSPICE.read_text().splitlines()
    header, rows = lines[0], lines[1:]
    swapped = rows[:]
    swapped[10], swapped[11] = swapped[11], swapped[10]
    return {
        "empty": "",
        "header only": header + "\n",
        "no header": "\n".join(rows) + "\n",
        "non-numeric": "\n".join([header] + rows[:5] + [rows[5].replace("e-", "x-", 1)] + rows[6:]),
        "short row": "\n".join([header] + rows[:5] + [" ".join(rows[5].split()[:2])] + rows[6:]),
        "long row": "\n".join([header] + rows[:5] + [rows[5] + " 1.0e+00"] + rows[6:]),
        "blank line": "\n".join([header] + rows[:5] + [""] + rows[5:]),
        "time backwards": "\n".join([header] + swapped),
        "nan": "\n".join([header] + rows[:5] + [rows[5].split()[0] + " nan 0.0"] + rows[6:]),
        "repeated name": "\n".join([" time src src"] + rows),
    }


@pytest.mark.parametrize("case", sorted(broken_copies()))
def test_broken_file_fails(tmp_path, case):
    path = tmp_path / "broken.dat"
    path.write_text(broken_copies()[case])
    with pytest.raises(MeasureError):
        waveform.read(path)


def test_repeated_time_keeps_last_point(tmp_path):
    path = tmp_path / "repeated.dat"
    waveform.write(path, {"time": np.array([0.0, 1e-9, 1e-9, 2e-9]), "yy": np.array([0.0, 1.0, 3.0, 4.0])})
    record = waveform.read(path, ("yy",))
    assert list(record["time"]) == [0.0, 1e-9, 2e-9]
    assert list(record["yy"]) == [0.0, 3.0, 4.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        waveform.read(tmp_path / "absent.dat")


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column out"):
        waveform.read(NGSPICE, ("src", "out"))


def test_write_then_read(tmp_path):
    time = uneven_time(1e-9, 1e-11)
    path = tmp_path / "round.dat"
    waveform.write(path, {"time": time, "yy": -2 * time})
    record = waveform.read(path, ("yy",))
    assert np.allclose(record["yy"], -2 * time, rtol=1e-9)


# crossings

def test_crossings_by_direction():
    freq = 1e9
    time = uneven_time(3e-9, 2e-12)
    values = np.sin(2 * np.pi * freq * time)
    cycles = np.arange(3)
    rises = waveform.crossings(time, values, 0.5, "rise")
    falls = waveform.crossings(time, values, 0.5, "fall")
    assert np.allclose(rises, (cycles + 1 / 12) / freq, atol=2e-14)
    assert np.allclose(falls, (cycles + 5 / 12) / freq, atol=2e-14)
    assert np.allclose(waveform.crossings(time, values, 0.5, "both"),
                       np.sort(np.concatenate([rises, falls])))


def test_crossing_of_a_step():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rises = waveform.crossings(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9, "rise")
    assert np.allclose(rises, [1.5])
    assert len(waveform.crossings(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9, "fall")) == 0


# resampling and tones

def test_resample_grid():
    time = np.array([0.0, 1.0, 4.0])
    grid, values = waveform.resample(time, 2 * time, 0.0, 4.0, 8)
    assert np.allclose(grid, np.arange(8) / 2)
    assert np.allclose(values, grid * 2)
    with pytest.raises(MeasureError):
        waveform.resample(time, time, 0.0, 5.0, 8)


def test_two_tones_share_a_record():
    time = uneven_time(200e-9, 20e-12)
    values = (0.2 + 0.3 * np.cos(2 * np.pi * 2.45e9 * time + 0.4)
              + 0.7 * np.sin(2 * np.pi * 2.40e9 * time))
    amplitudes = waveform.tone_amplitudes(time, values, (2.45e9, 2.40e9), 50e-9, 150e-9)
    assert amplitudes == pytest.approx([0.3, 0.7], rel=5e-4)


def test_tone_over_window_only():
    time = uneven_time(40e-9, 10e-12)
    amplitude = np.where(time < 20e-9, 1.0, 0.25)
    values = amplitude * np.cos(2 * np.pi * 1e9 * time)
    late = waveform.tone_amplitudes(time, values, 1e9, 25e-9, 40e-9)
    early = waveform.tone_amplitudes(time, values, 1e9, 0.0, 15e-9)
    assert late == pytest.approx([0.25], rel=2e-3)
    assert early == pytest.approx([1.0], rel=2e-3)


def test_tones_too_close_fail():
    time = uneven_time(40e-9, 10e-12)
    with pytest.raises(MeasureError, match="too short"):
        waveform.tone_amplitudes(time, np.sin(time), (1.00e9, 1.01e9), 0.0, 40e-9)


def test_coarse_record_fails():
    time = uneven_time(40e-9, 200e-12)
    with pytest.raises(MeasureError, match="coarse"):
        waveform.tone_amplitudes(time, np.sin(2 * np.pi * 1e9 * time), 1e9, 0.0, 40e-9)


def test_cycle_amplitudes_follow_a_ramp():
    freq = 2.45e9
    time = uneven_time(20e-9, 15e-12)
    values = (1 + time / 20e-9) * np.sin(2 * np.pi * freq * time)
    amplitudes = waveform.cycle_amplitudes(time, values, freq, 1e-9, 40)
    middles = 1e-9 + (np.arange(40) + 0.5) / freq
    assert amplitudes == pytest.approx(1 + middles / 20e-9, rel=2e-3)
