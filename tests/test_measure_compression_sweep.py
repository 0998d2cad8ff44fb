import math
import subprocess
import sys

import pytest

from measure import MeasureError, compression_sweep, waveform
from test_measure_compression import FREQ, ROOT, SMALL_AMP, fundamental, sine_record

CYCLES = 20


def amplitude(dbm):
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def write_sweep(folder, clips, stacks_at=None):
    waveform.write(folder / "small.dat", sine_record(SMALL_AMP))
    for dbm, clip in clips.items():
        waveform.write(folder / f"large_{dbm}.dat",
                       sine_record(amplitude(dbm), clip=clip, stacks=dbm == stacks_at))


def sweep(folder, drives, stress_dbm=None, devices=()):
    return compression_sweep.sweep(str(folder), FREQ, CYCLES, -10, drives, stress_dbm, devices)


def test_gain_and_compression_at_each_drive(tmp_path):
    write_sweep(tmp_path, {12: 1.0, 20: 0.5, 24: 0.25})
    result = sweep(tmp_path, [12, 20, 24])
    assert result["gain_small_db"] == pytest.approx(0.0, abs=0.01)
    for dbm, clip in ((12, 1.0), (20, 0.5), (24, 0.25)):
        lost = -20 * math.log10(fundamental(1.0, clip))
        assert result[f"compression_{dbm}dbm_db"] == pytest.approx(lost, abs=0.01)
        assert result[f"gain_{dbm}dbm_db"] == pytest.approx(-lost, abs=0.01)
    assert result["compression_24dbm_db"] > result["compression_20dbm_db"] + 3


def test_stress_at_one_drive(tmp_path):
    write_sweep(tmp_path, {12: 1.0, 20: 0.5}, stacks_at=20)
    result = sweep(tmp_path, [12, 20], stress_dbm=20, devices=["txser", "rxsh"])
    stress = sorted(name for name in result if name.startswith("stress_"))
    assert stress == sorted(f"stress_20dbm_{device}_{kind}_v" for device in ("txser", "rxsh", "worst")
                            for kind in ("vgs", "vgd", "vds"))
    assert result["stress_20dbm_worst_vgs_v"] == pytest.approx(result["stress_20dbm_txser_vgs_v"])


def test_drive_read_from_its_own_file(tmp_path):
    write_sweep(tmp_path, {20: 1.0})
    waveform.write(tmp_path / "large_12.dat", sine_record(amplitude(20)))
    with pytest.raises(MeasureError, match="large_12.dat: src holds"):
        sweep(tmp_path, [12, 20])


def test_missing_drive_file_fails(tmp_path):
    write_sweep(tmp_path, {12: 1.0})
    with pytest.raises(MeasureError, match="large_20.dat"):
        sweep(tmp_path, [12, 20])


def test_stress_drive_outside_the_sweep_fails(tmp_path):
    write_sweep(tmp_path, {12: 1.0})
    with pytest.raises(MeasureError, match="not one of the drives"):
        sweep(tmp_path, [12], stress_dbm=20, devices=["txser"])


def run_cli(folder, *extra):
    return subprocess.run(
        [sys.executable, "-m", "measure.compression_sweep", "--dir", str(folder), "--freq", str(FREQ),
         "--cycles", str(CYCLES), "--small-dbm", "-10", *extra],
        cwd=ROOT, capture_output=True, text=True)


def test_cli(tmp_path):
    write_sweep(tmp_path, {12: 1.0, 20: 0.5}, stacks_at=20)
    result = run_cli(tmp_path, "--drives", "12,20", "--stress-dbm", "20", "--devices", "txsh1,txsh3")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:5] == ["gain_small_db", "gain_12dbm_db", "compression_12dbm_db", "gain_20dbm_db",
                         "compression_20dbm_db"]
    assert names[-1] == "stress_20dbm_worst_vds_v"


@pytest.mark.parametrize("extra", [("--drives", "12,20,16"), ("--drives", "12,2O"),
                                   ("--drives", "12,20", "--stress-dbm", "20"),
                                   ("--drives", "12,20", "--devices", "txsh1")])
def test_cli_fails(tmp_path, extra):
    write_sweep(tmp_path, {12: 1.0, 16: 1.0, 20: 0.5}, stacks_at=20)
    result = run_cli(tmp_path, *extra)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
