import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, harmonics, waveform

ROOT = Path(__file__).resolve().parents[1]
FREQ = 2.45e9
CYCLES = 20
HIGH_DBM, LOW_DBM = 12.0, 0.0


def amplitude(dbm):
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def uneven_time(stop, step, seed=5):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - step / 2], stop)


def record(dbm, h2_dbc, h3_dbc, early_db=None):
    time = uneven_time(50 / FREQ, 1 / (400 * FREQ))
    phase = 2 * np.pi * FREQ * time
    fundamental = amplitude(dbm) / 2
    out = fundamental * np.sin(phase)
    for order, level in ((2, h2_dbc), (3, h3_dbc)):
        out += fundamental * 10 ** (level / 20) * np.cos(order * phase + 0.3 * order)

    # the first cycles carry a louder third harmonic, which a window over them would show
    if early_db is not None:
        early = time < 10 / FREQ
        out[early] += fundamental * 10 ** ((h3_dbc + early_db) / 20) * np.sin(3 * phase[early])
    return {"time": time, "src": amplitude(dbm) * np.sin(phase), "out": out}


def write_pair(folder, high=None, low=None):
    waveform.write(folder / "high.dat", high or record(HIGH_DBM, -60.0, -75.0))
    waveform.write(folder / "low.dat", low or record(LOW_DBM, -72.0, -99.0))
    return folder / "high.dat", folder / "low.dat"


def measure(high_path, low_path, cycles=CYCLES, settle_db=0.5):
    return harmonics.measure(high_path, low_path, FREQ, cycles, HIGH_DBM, LOW_DBM, settle_db)


# known levels

def test_known_levels(tmp_path):
    result = measure(*write_pair(tmp_path, low=record(LOW_DBM, -72.0, -99.0, early_db=20)))
    assert result["h2_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert result["h3_dbc"] == pytest.approx(-75.0, abs=0.05)
    assert result["h2_low_dbc"] == pytest.approx(-72.0, abs=0.05)
    assert result["h3_low_dbc"] == pytest.approx(-99.0, abs=0.05)
    assert result["h2_slope"] == pytest.approx(1.0, abs=0.01)
    assert result["h3_slope"] == pytest.approx(2.0, abs=0.01)


def test_swapped_orders(tmp_path):
    high = record(HIGH_DBM, -75.0, -60.0)
    low = record(LOW_DBM, -99.0, -72.0)
    result = measure(*write_pair(tmp_path, high=high, low=low))
    assert result["h2_dbc"] == pytest.approx(-75.0, abs=0.05)
    assert result["h3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert result["h2_slope"] == pytest.approx(2.0, abs=0.01)
    assert result["h3_slope"] == pytest.approx(1.0, abs=0.01)


def test_floor_gives_negative_slope(tmp_path):
    # a fixed absolute level reads 1 dB less below the tone for each dB more drive
    high = record(HIGH_DBM, -84.0, -84.0)
    low = record(LOW_DBM, -72.0, -72.0)
    result = measure(*write_pair(tmp_path, high=high, low=low))
    assert result["h2_slope"] == pytest.approx(-1.0, abs=0.01)
    assert result["h3_slope"] == pytest.approx(-1.0, abs=0.01)


# inputs that must fail

def test_swapped_drives_fail(tmp_path):
    high = record(LOW_DBM, -72.0, -99.0)
    low = record(HIGH_DBM, -60.0, -75.0)
    with pytest.raises(MeasureError, match="high.dat: src holds 0.6325 V .* not the 2.518 V"):
        measure(*write_pair(tmp_path, high=high, low=low))


def test_unsettled_record_fails(tmp_path):
    low = record(LOW_DBM, -72.0, -99.0, early_db=20)
    high_path, low_path = write_pair(tmp_path, low=low)
    with pytest.raises(MeasureError, match="low.dat: harmonic 3 reads"):
        measure(high_path, low_path, cycles=24)


def test_pure_tone_reads_far_below_figures(tmp_path):
    pure = record(HIGH_DBM, -60.0, -75.0)
    pure["out"] = amplitude(HIGH_DBM) / 2 * np.sin(2 * np.pi * FREQ * pure["time"])
    waveform.write(tmp_path / "high.dat", pure)
    data = waveform.read(tmp_path / "high.dat")
    stop = data["time"][-1]
    found = harmonics.levels("high.dat", data, FREQ, stop - CYCLES / FREQ, stop)
    assert max(found.values()) < -130


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="shorter than 60 cycles"):
        measure(*write_pair(tmp_path), cycles=30)


def test_missing_file_fails(tmp_path):
    high_path, low_path = write_pair(tmp_path)
    low_path.unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        measure(high_path, low_path)


def test_garbled_line_fails(tmp_path):
    high_path, low_path = write_pair(tmp_path)
    lines = high_path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    high_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 501"):
        measure(high_path, low_path)


def test_missing_column_fails(tmp_path):
    low = record(LOW_DBM, -72.0, -99.0)
    del low["out"]
    with pytest.raises(MeasureError, match="no column out"):
        measure(*write_pair(tmp_path, low=low))


# command line

def run_cli(folder, *extra):
    return subprocess.run(
        [sys.executable, "-m", "measure.harmonics", "--dir", str(folder),
         "--freq", str(FREQ), "--cycles", str(CYCLES), *extra],
        cwd=ROOT, capture_output=True, text=True)


DRIVES = ("--dbm", "12", "--low-dbm", "0")


def test_cli(tmp_path):
    write_pair(tmp_path)
    result = run_cli(tmp_path, *DRIVES)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["h2_dbc", "h3_dbc", "h2_low_dbc", "h3_low_dbc",
                             "h2_slope", "h3_slope"]
    assert float(printed["h3_dbc"]) == pytest.approx(-75.0, abs=0.05)


@pytest.mark.parametrize("fault", ["missing file", "garbled line", "no drive given",
                                   "drives swapped", "drives equal"])
def test_cli_fails(tmp_path, fault):
    write_pair(tmp_path)
    if fault == "missing file":
        (tmp_path / "high.dat").unlink()
    if fault == "garbled line":
        path = tmp_path / "low.dat"
        path.write_text(path.read_text().replace("e-", "e--", 1))
    drives = {"no drive given": ("--dbm", "12"),
              "drives swapped": ("--dbm", "0", "--low-dbm", "12"),
              "drives equal": ("--dbm", "12", "--low-dbm", "12")}
    result = run_cli(tmp_path, *drives.get(fault, DRIVES))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
