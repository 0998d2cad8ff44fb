import calendar
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.sparams import load

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "touchstone.py"
LIMITS = ROOT / "signoff" / "gleam_antenna.limits.toml"
CASE = ROOT / "tests" / "cases" / "measure_switch.s3p"
CORNERS = ("tt", "ss_cold")
STAMP = calendar.timegm((2026, 12, 23, 9, 41, 30))


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "spec"
    for mode in ("tx", "rx"):
        for corner in CORNERS:
            run = folder / f"{mode}_sparams" / corner
            run.mkdir(parents=True)
            (run / "cells.spice").write_text("* The cells of bench\n* ctrl_driver, extracted by Magic\n"
                                             "* switch_core, extracted by the project\n")
            data = run / f"{mode}.s3p"
            data.write_text(CASE.read_text())
            os.utime(data, (STAMP, STAMP))
    return folder


def package(runs, output, corners=",".join(CORNERS)):
    return subprocess.run([sys.executable, str(SCRIPT), "--runs", str(runs), "--limits", str(LIMITS),
                           "--corners", corners, "-o", str(output)], capture_output=True, text=True)


def test_files_and_titles(runs, tmp_path):
    output = tmp_path / "touchstone"
    result = package(runs, output)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in output.iterdir()) == [
        "gleam_antenna_rx_ss_cold.s3p", "gleam_antenna_rx_tt.s3p",
        "gleam_antenna_tx_ss_cold.s3p", "gleam_antenna_tx_tt.s3p"]
    lines = (output / "gleam_antenna_rx_ss_cold.s3p").read_text().splitlines(keepends=True)
    assert lines[0] == ("! gleam_antenna rx mode, corner ss_cold (ss, 1.62 V, -40 C), extracted switch_core with "
                        "core_straps and extracted ctrl_driver, signoff sim of 2026-12-23 09:41 UTC\n")
    assert lines[1] == "! port 1 ant, port 2 tx, port 3 rx, each 50 ohm\n"
    assert "".join(lines[2:]) == CASE.read_text()
    for path in output.iterdir():
        assert load(str(path)).nports == 3
    assert (output / "gleam_antenna_tx_tt.s3p").read_text().startswith("! gleam_antenna tx mode, corner tt (tt, 1.8 V, 27 C)")


def spoil_missing(runs):
    (runs / "rx_sparams" / "ss_cold" / "rx.s3p").unlink()


def spoil_garbled(runs):
    (runs / "tx_sparams" / "tt" / "tx.s3p").write_text("# Hz S RI R 50\n2.45e9 0.1 0.0 0.5\n")


def spoil_schematic(runs):
    (runs / "tx_sparams" / "ss_cold" / "cells.spice").write_text("* The cells of bench\n* switch_core\n")


def spoil_driver_schematic(runs):
    (runs / "rx_sparams" / "tt" / "cells.spice").write_text(
        "* The cells of bench\n* ctrl_driver\n* switch_core, extracted by the project\n")


def spoil_no_cells(runs):
    (runs / "rx_sparams" / "tt" / "cells.spice").unlink()


@pytest.mark.parametrize("spoil, reason", [
    (spoil_missing, "rx_sparams/ss_cold/rx.s3p does not exist"),
    (spoil_garbled, "tx_sparams/tt/tx.s3p"),
    (spoil_schematic, "does not hold the extracted switch_core"),
    (spoil_driver_schematic, "does not hold the extracted ctrl_driver"),
    (spoil_no_cells, "No such file"),
])
def test_bad_run_fails(runs, tmp_path, spoil, reason):
    spoil(runs)
    output = tmp_path / "touchstone"
    result = package(runs, output)
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1 and reason in result.stderr, result.stderr
    assert not output.exists()


def test_unknown_corner_fails(runs, tmp_path):
    for mode in ("tx", "rx"):
        shutil.copytree(runs / f"{mode}_sparams" / "tt", runs / f"{mode}_sparams" / "ff_wet")
    result = package(runs, tmp_path / "touchstone", corners="tt,ff_wet")
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1 and "corner ff_wet is not in the limits" in result.stderr, result.stderr


@pytest.mark.parametrize("bench", ["tx_sparams", "rx_sparams"])
def test_port_names_follow_the_benches(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    ports = {}
    for line in deck.splitlines():
        match = re.match(r"v(\w+) (\w+) 0 .*\bportnum (\d+) z0 50\b", line)
        if match:
            assert match.group(1) == match.group(2), line
            ports[int(match.group(3))] = match.group(2)
    assert ports == {1: "ant", 2: "tx", 3: "rx"}
