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
SMALL_DBM, LARGE_DBM = -10.0, 12.0
SMALL_AMP = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (SMALL_DBM / 10))
LARGE_AMP = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (LARGE_DBM / 10))

# share and body position of each device, with the body of rxser1 near its drain so that its vbs is the larger
SHARES = {"txsh": ((0.25, 0.2), (0.30, 0.2), (0.45, 0.2)),
          "rxser": ((0.40, 0.9), (0.35, 0.2), (0.25, 0.2))}
TOP = 1.2


def uneven_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - step / 2], stop)


def fundamental(amplitude, clip):
    angle = math.asin(min(clip / amplitude, 1.0))
    return 2 * amplitude / math.pi * (angle + math.sin(angle) * math.cos(angle))


def sine_record(drive, clip=1.0, stacks=False, offsets=None):
    time = uneven_time(40 / FREQ, 1 / (25 * FREQ))
    wave = np.sin(2 * np.pi * FREQ * time)
    src = drive * wave
    out = np.clip(src / 2, -clip * drive / 2, clip * drive / 2)

    # the first cycles differ, so a fit over the whole record shows
    early = time < 15 / FREQ
    out[early] *= 0.5
    record = {"time": time, "src": src, "out": out}
    if not stacks:
        return record

    # each device takes a fixed part of the stack voltage, with dc offsets on inner nodes
    top = TOP * wave
    offsets = offsets or {}
    for stack, devices in SHARES.items():
        bottom = np.zeros_like(top)
        level = 0.0
        for index, (share, body) in enumerate(devices, start=1):
            level += share
            drain = level * top + offsets.get(f"{stack}{index}_d", 0.0)
            record[f"{stack}{index}_d"] = drain
            record[f"{stack}{index}_g"] = bottom + 0.7 * (drain - bottom)
            record[f"{stack}{index}_s"] = bottom
            record[f"{stack}{index}_b"] = bottom + body * (drain - bottom) - 0.05
            bottom = drain
    record["txsh2_g"][early] += 5.0

    # the on tx_series gate a supply above the mean of its channel ends, and an rx_shunt channel
    # with an offset, so that its drain peaks higher on one side
    record.update(txser_d=top, txser_s=0.9 * top, txser_g=1.8 + 0.95 * top, txser_b=0.95 * top,
                  rxsh_d=0.3 * top + 0.2, rxsh_g=np.zeros_like(top), rxsh_s=np.zeros_like(top),
                  rxsh_b=np.zeros_like(top))
    return record


def write_pair(folder, large=None, small=None):
    waveform.write(folder / "small.dat", small or sine_record(SMALL_AMP))
    waveform.write(folder / "large.dat", large or sine_record(LARGE_AMP, clip=0.5, stacks=True))
    return folder / "small.dat", folder / "large.dat"


def window_peaks(time):
    inside = time >= time[-1] - CYCLES / FREQ
    top = TOP * np.sin(2 * np.pi * FREQ * time[inside])
    return top.max(), -top.min()


def measure(small_path, large_path, cycles=CYCLES, devices=()):
    return compression.measure(small_path, large_path, FREQ, cycles, SMALL_DBM, LARGE_DBM, devices)


# gain and compression

def test_clipped_sine(tmp_path):
    result = measure(*write_pair(tmp_path))
    expected = 20 * math.log10(fundamental(1.0, 0.5))
    assert expected == pytest.approx(-4.3077, abs=1e-3)
    assert result["gain_small_db"] == pytest.approx(0.0, abs=0.01)
    assert result["gain_large_db"] == pytest.approx(expected, abs=0.01)
    assert result["compression_db"] == pytest.approx(-expected, abs=0.01)


def test_expansion_is_negative(tmp_path):
    small = sine_record(SMALL_AMP, clip=0.5)
    large = sine_record(LARGE_AMP)
    result = measure(*write_pair(tmp_path, large=large, small=small))
    assert result["compression_db"] == pytest.approx(
        20 * math.log10(fundamental(1.0, 0.5)), abs=0.01)


# drive

@pytest.mark.parametrize("which", ["small", "large"])
@pytest.mark.parametrize("factor", [0.98, 1.02])
def test_wrong_drive_fails(tmp_path, which, factor):
    records = {"small": sine_record(SMALL_AMP), "large": sine_record(LARGE_AMP, stacks=True)}
    records[which]["src"] *= factor
    with pytest.raises(MeasureError, match=f"{which}.dat: src holds"):
        measure(*write_pair(tmp_path, **records))


@pytest.mark.parametrize("factor", [0.995, 1.005])
def test_drive_within_tolerance(tmp_path, factor):
    small = sine_record(SMALL_AMP)
    small["src"] *= factor
    result = measure(*write_pair(tmp_path, small=small))
    assert result["gain_small_db"] == pytest.approx(20 * math.log10(1 / factor), abs=0.01)


def test_lost_large_drive_fails(tmp_path):
    with pytest.raises(MeasureError, match="large.dat: src holds 0.2 V .* not the 2.518 V"):
        measure(*write_pair(tmp_path, large=sine_record(SMALL_AMP)))


def test_swapped_drives_fail(tmp_path):
    small, large = sine_record(LARGE_AMP), sine_record(SMALL_AMP)
    with pytest.raises(MeasureError, match="small.dat: src holds"):
        measure(*write_pair(tmp_path, small=small, large=large))


# stacked devices

def test_device_peaks_and_shares(tmp_path):
    small_path, large_path = write_pair(tmp_path)
    result = measure(small_path, large_path)
    positive, negative = window_peaks(waveform.read(large_path)["time"])
    for stack, devices in SHARES.items():
        for index, (share, body) in enumerate(devices, start=1):
            device = f"{stack}{index}"
            rise, fall = share * positive, share * negative
            assert result[f"{device}_vgs_peak"] == pytest.approx(0.7 * rise, rel=1e-6)
            assert result[f"{device}_vgd_peak"] == pytest.approx(0.3 * fall, rel=1e-6)
            assert result[f"{device}_vbs_peak"] == pytest.approx(body * rise - 0.05, rel=1e-6)
            assert result[f"{device}_vbd_peak"] == pytest.approx(
                (1 - body) * fall - 0.05, rel=1e-6)
            assert result[f"{device}_share"] == pytest.approx(share, rel=1e-6)
    assert result["txsh_worst_share"] == pytest.approx(0.45, rel=1e-6)
    assert result["rxser_worst_share"] == pytest.approx(0.40, rel=1e-6)
    assert result["txsh_worst_body_forward_v"] == pytest.approx(
        0.8 * 0.45 * negative - 0.05, rel=1e-6)
    assert result["rxser_worst_body_forward_v"] == pytest.approx(
        0.9 * 0.40 * positive - 0.05, rel=1e-6)


def test_inner_node_offset(tmp_path):
    offset = -0.04
    large = sine_record(LARGE_AMP, clip=0.5, stacks=True, offsets={"txsh1_d": offset})
    small_path, large_path = write_pair(tmp_path, large=large)
    result = measure(small_path, large_path)
    positive, negative = window_peaks(waveform.read(large_path)["time"])

    # the offset leaves every share alone
    for index, (share, _) in enumerate(SHARES["txsh"], start=1):
        assert result[f"txsh{index}_share"] == pytest.approx(share, rel=1e-6)
    assert result["txsh_worst_share"] == pytest.approx(0.45, rel=1e-6)

    # but moves the body figures, which stay absolute
    assert result["txsh1_vbd_peak"] == pytest.approx(0.8 * (0.25 * negative - offset) - 0.05,
                                                     rel=1e-6)
    assert result["txsh2_vbd_peak"] == pytest.approx(0.8 * (0.30 * negative + offset) - 0.05,
                                                     rel=1e-6)


def test_no_stack_columns(tmp_path):
    result = measure(*write_pair(tmp_path, large=sine_record(LARGE_AMP)))
    assert sorted(result) == ["compression_db", "gain_large_db", "gain_small_db"]


@pytest.mark.parametrize("column", ["rxser2_b", "txsh1_s"])
def test_missing_terminal_fails(tmp_path, column):
    large = sine_record(LARGE_AMP, stacks=True)
    del large[column]
    with pytest.raises(MeasureError, match=column):
        measure(*write_pair(tmp_path, large=large))


def test_gap_in_stack_fails(tmp_path):
    large = sine_record(LARGE_AMP, stacks=True)
    for terminal in "dgsb":
        del large[f"txsh2_{terminal}"]
    with pytest.raises(MeasureError, match="stack txsh"):
        measure(*write_pair(tmp_path, large=large))


# terminal voltages of single devices

DEVICES = ("txser", "txsh1", "txsh2", "txsh3", "rxser1", "rxser2", "rxser3", "rxsh")


def test_device_stress(tmp_path):
    small_path, large_path = write_pair(tmp_path)
    result = measure(small_path, large_path, devices=DEVICES)
    positive, negative = window_peaks(waveform.read(large_path)["time"])
    peak = max(positive, negative)

    # off stack devices: the gate at 0.7 of the way from source to drain
    for stack, devices in SHARES.items():
        for index, (share, _) in enumerate(devices, start=1):
            device = f"{stack}{index}"
            assert result[f"stress_{device}_vgs_v"] == pytest.approx(0.7 * share * peak, rel=1e-6)
            assert result[f"stress_{device}_vgd_v"] == pytest.approx(0.3 * share * peak, rel=1e-6)
            assert result[f"stress_{device}_vds_v"] == pytest.approx(share * peak, rel=1e-6)

    assert result["stress_txser_vgs_v"] == pytest.approx(1.8 + 0.05 * positive, rel=1e-6)
    assert result["stress_txser_vgd_v"] == pytest.approx(1.8 + 0.05 * negative, rel=1e-6)
    assert result["stress_txser_vds_v"] == pytest.approx(0.1 * peak, rel=1e-6)
    assert result["stress_rxsh_vgs_v"] == 0
    assert result["stress_rxsh_vgd_v"] == pytest.approx(0.3 * positive + 0.2, rel=1e-6)
    assert result["stress_rxsh_vds_v"] == pytest.approx(0.3 * positive + 0.2, rel=1e-6)

    assert result["stress_worst_vgs_v"] == pytest.approx(1.8 + 0.05 * positive, rel=1e-6)
    assert result["stress_worst_vgd_v"] == pytest.approx(1.8 + 0.05 * negative, rel=1e-6)
    assert result["stress_worst_vds_v"] == pytest.approx(0.3 * positive + 0.2, rel=1e-6)


def test_worst_device_in_either_order(tmp_path):
    small_path, large_path = write_pair(tmp_path)
    forward = measure(small_path, large_path, devices=("txsh1", "txsh3"))
    backward = measure(small_path, large_path, devices=("txsh3", "txsh1"))
    for result in (forward, backward):
        assert result["stress_worst_vds_v"] == pytest.approx(result["stress_txsh3_vds_v"], rel=1e-9)
        assert result["stress_worst_vds_v"] > 1.5 * result["stress_txsh1_vds_v"]


def test_stress_only_for_named_devices(tmp_path):
    result = measure(*write_pair(tmp_path))
    assert not [name for name in result if name.startswith("stress_")]
    result = measure(*write_pair(tmp_path), devices=("rxsh",))
    assert sorted(name for name in result if name.startswith("stress_")) == [
        "stress_rxsh_vds_v", "stress_rxsh_vgd_v", "stress_rxsh_vgs_v",
        "stress_worst_vds_v", "stress_worst_vgd_v", "stress_worst_vgs_v"]


@pytest.mark.parametrize("column", ["txser_g", "rxsh_b", "rxser2_d"])
def test_missing_device_terminal_fails(tmp_path, column):
    large = sine_record(LARGE_AMP, clip=0.5, stacks=True)
    del large[column]
    with pytest.raises(MeasureError, match=column):
        measure(*write_pair(tmp_path, large=large), devices=DEVICES)


@pytest.mark.parametrize("devices, message", [(("txser", "txser"), "named twice"),
                                              (("tx-ser",), "not a device name")])
def test_bad_device_list_fails(tmp_path, devices, message):
    with pytest.raises(MeasureError, match=message):
        measure(*write_pair(tmp_path), devices=devices)


# inputs that must fail

def test_short_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="shorter"):
        measure(*write_pair(tmp_path), cycles=50)


def test_missing_column_fails(tmp_path):
    small = sine_record(SMALL_AMP)
    del small["out"]
    with pytest.raises(MeasureError, match="no column out"):
        measure(*write_pair(tmp_path, small=small))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path / "small.dat", tmp_path / "large.dat")


def test_garbled_line_fails(tmp_path):
    _, large_path = write_pair(tmp_path)
    lines = large_path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "q", 1)
    large_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 101"):
        measure(tmp_path / "small.dat", large_path)


# command line

def run_cli(folder, *extra):
    return subprocess.run(
        [sys.executable, "-m", "measure.compression", "--dir", str(folder),
         "--freq", str(FREQ), "--cycles", str(CYCLES), *extra],
        cwd=ROOT, capture_output=True, text=True)


DRIVES = ("--small-dbm", "-10", "--large-dbm", "12")


def test_cli(tmp_path):
    write_pair(tmp_path)
    result = run_cli(tmp_path, *DRIVES)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:3] == ["compression_db", "gain_small_db", "gain_large_db"]
    assert "rxser3_vbd_peak" in names and names[-1] == "txsh_worst_body_forward_v"


def test_cli_devices(tmp_path):
    write_pair(tmp_path)
    result = run_cli(tmp_path, *DRIVES, "--devices", ",".join(DEVICES))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert "stress_txsh3_vds_v" in names and "stress_rxsh_vgs_v" in names
    assert names[-3:] == ["stress_worst_vgs_v", "stress_worst_vgd_v", "stress_worst_vds_v"]


@pytest.mark.parametrize("fault", ["missing file", "garbled line", "missing column",
                                   "no drive given", "drives swapped", "empty device"])
def test_cli_fails(tmp_path, fault):
    small = sine_record(SMALL_AMP)
    if fault == "missing column":
        del small["src"]
    write_pair(tmp_path, small=small)
    if fault == "missing file":
        (tmp_path / "large.dat").unlink()
    if fault == "garbled line":
        path = tmp_path / "small.dat"
        path.write_text(path.read_text().replace("e-", "e--", 1))
    drives = {"no drive given": (),
              "drives swapped": ("--small-dbm", "12", "--large-dbm", "-10"),
              "empty device": (*DRIVES, "--devices", "txser,,rxsh")}
    result = run_cli(tmp_path, *drives.get(fault, DRIVES))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
