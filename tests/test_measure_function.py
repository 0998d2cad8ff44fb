import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, function, waveform

ROOT = Path(__file__).resolve().parents[1]
FTX, FANT = 2.45e9, 2.40e9
VDD, VTH, DWELL = 1.8, 0.5, 2
TX_AMP, ANT_AMP = 0.2, 0.1
PERIOD = 31.25e-9
STOP = 620e-9
GATE_RAMP = 5e-9
RX_ON = 10 ** (-1 / 20)
OFF = 0.01
PHASES = [(30, 80, "isolate"), (120, 240, "tx"), (350, 440, "rx"), (550, 610, "tx")]
NOMINAL = {"reset": 20e-9, "tx_makes": (82.5e-9, 512.5e-9), "tx_breaks": (250e-9,),
           "rx_makes": (312.5e-9,), "rx_breaks": (450e-9,)}


def uneven_time(stop, step, seed=7):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - step / 2], stop)


def steps(time, initial, edges, width):
    knots, levels = [time[0]], [initial]
    for at, level in sorted(edges):
        knots += [at, at + width]
        levels += [levels[-1], level]
    return np.interp(time, knots, levels)


def scenario(reset, tx_makes, tx_breaks, rx_makes, rx_breaks, clock=PERIOD, rx_leak=None):
    time = uneven_time(STOP, 1 / (12 * FTX))
    tx_edges = [(at, VDD) for at in tx_makes] + [(at, 0.0) for at in tx_breaks]
    rx_edges = [(at, VDD) for at in rx_makes] + [(at, 0.0) for at in rx_breaks]
    data = {
        "time": time,
        "tx_en": steps(time, VDD, [(240e-9, 0.0), (440e-9, VDD)], 0.2e-9),
        "rst_n": steps(time, 0.0, [(reset, VDD)], 0.2e-9) if reset else np.full_like(time, VDD),
        "clk": VDD * np.clip(0.5 + 10 * np.sin(2 * np.pi * time / clock), 0.0, 1.0),
        "ctl_txser": steps(time, 0.0, tx_edges, 0.5e-9),
        "ctl_rxser": steps(time, 0.0, rx_edges, 0.5e-9),
        "g_txser": steps(time, 0.0, tx_edges, GATE_RAMP),
        "g_rxser": steps(time, 0.0, rx_edges, GATE_RAMP),
    }
    data["ctl_txsh"] = VDD - data["ctl_txser"]
    data["ctl_rxsh"] = VDD - data["ctl_rxser"]

    # each path passes its tone in proportion to its gate drive
    tx_gain = OFF + (1 - OFF) * data["g_txser"] / VDD
    rx_gain = OFF + (RX_ON - OFF) * data["g_rxser"] / VDD
    if rx_leak:
        start, end = rx_leak
        rx_gain = np.where((time > start) & (time < end), RX_ON, rx_gain)
    tone_tx = np.cos(2 * np.pi * FTX * time)
    tone_ant = np.cos(2 * np.pi * FANT * time + 0.3)
    data["ant"] = tx_gain * TX_AMP / 2 * tone_tx + ANT_AMP / 2 * tone_ant
    data["rx"] = rx_gain * ANT_AMP / 2 * tone_ant + 0.003 * tone_tx
    return data


def write(folder, data, phases=PHASES):
    waveform.write(folder / "function.dat", data)
    lines = [f"{start} {end} {state}" for start, end, state in phases]
    (folder / "phases.txt").write_text("\n".join(lines) + "\n")
    return folder / "function.dat", folder / "phases.txt"


def measure(folder, dwell=DWELL):
    return function.measure(folder / "function.dat", folder / "phases.txt",
                            VDD, VTH, dwell, FTX, FANT, TX_AMP, ANT_AMP)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    write(folder, scenario(**NOMINAL))
    return folder


@pytest.fixture(scope="module")
def short_dwell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("short_dwell")
    write(folder, scenario(**dict(NOMINAL, rx_makes=(281.25e-9,))))
    return folder


# clean run

def test_nominal(nominal):
    figures, reasons = measure(nominal)
    assert reasons == []
    expected = {"overlap_ns": 0.0, "dwell_ns": 62.5, "makes": 3, "errors": 0}
    for number, (_, _, state) in enumerate(PHASES, start=1):
        expected[f"phase{number}_tx_gain_db"] = 0.0 if state == "tx" else -40.0
        expected[f"phase{number}_rx_gain_db"] = -1.0 if state == "rx" else -40.0
    assert figures == pytest.approx(expected, abs=0.05)
    assert list(figures)[-1] == "errors"


# break before make

def test_one_clock_dwell_against_two(short_dwell):
    figures, reasons = measure(short_dwell)
    assert figures["dwell_ns"] == pytest.approx(31.25, abs=0.01)
    assert figures["errors"] == 1 and "281.500 ns" in reasons[0]

    figures, reasons = measure(short_dwell, dwell=1)
    assert figures["errors"] == 0


@pytest.mark.parametrize("gaps", [(60e-9, 40e-9), (40e-9, 60e-9)])
def test_shortest_dwell_in_both_orders(tmp_path, gaps):
    rx_make, tx_make = 250e-9 + gaps[0], 450e-9 + gaps[1]
    write(tmp_path, scenario(**dict(NOMINAL, rx_makes=(rx_make,), tx_makes=(82.5e-9, tx_make))))
    figures, reasons = measure(tmp_path)
    assert figures["dwell_ns"] == pytest.approx(40.0, abs=0.01)
    assert figures["makes"] == 3
    assert figures["errors"] == 1


def test_clock_period_from_clk(tmp_path):
    write(tmp_path, scenario(**NOMINAL, clock=2 * PERIOD))
    figures, reasons = measure(tmp_path)
    assert figures["dwell_ns"] == pytest.approx(62.5, abs=0.01)
    assert figures["errors"] == 3


def test_make_without_break(tmp_path):
    write(tmp_path, scenario(**dict(NOMINAL, reset=None)))
    figures, reasons = measure(tmp_path)
    assert figures["errors"] == 1 and "no break" in reasons[0]
    assert figures["dwell_ns"] == pytest.approx(62.5, abs=0.01)
    assert figures["makes"] == 3


def test_series_gates_overlap(tmp_path):
    write(tmp_path, scenario(**dict(NOMINAL, rx_makes=(248e-9,))))
    figures, reasons = measure(tmp_path)
    expected = (250 + 5 * (1 - VTH / VDD)) - (248 + 5 * VTH / VDD)
    assert figures["overlap_ns"] == pytest.approx(expected, abs=0.01)
    assert figures["errors"] == 1 and "both series gates" in reasons[0]


# routing

def test_misrouted_phase(tmp_path):
    write(tmp_path, scenario(**NOMINAL, rx_leak=(100e-9, 245e-9)))
    figures, reasons = measure(tmp_path)
    assert figures["phase2_rx_gain_db"] == pytest.approx(-1.0, abs=0.05)
    assert figures["errors"] == 1 and reasons[0].startswith("phase 2 (tx")


@pytest.mark.parametrize("state, tx_gain, rx_gain, passes", [
    ("tx", -2.9, -20.1, True), ("tx", -3.1, -30.0, False), ("tx", -0.5, -19.9, False),
    ("rx", -20.1, -2.9, True), ("rx", -30.0, -3.1, False), ("rx", -19.9, -0.5, False),
    ("isolate", -20.1, -20.1, True), ("isolate", -19.9, -40.0, False),
    ("isolate", -40.0, -19.9, False)])
def test_routing_limits(state, tx_gain, rx_gain, passes):
    assert function.routed(state, tx_gain, rx_gain) is passes


# inputs that must fail

@pytest.mark.parametrize("text", [
    "30 80 standby\n", "30 80\n", "30 eighty isolate\n", "80 30 isolate\n", "", "30 700 tx\n"])
def test_bad_phases_fail(nominal, tmp_path, text):
    (tmp_path / "phases.txt").write_text(text)
    with pytest.raises(MeasureError):
        function.measure(nominal / "function.dat", tmp_path / "phases.txt",
                         VDD, VTH, DWELL, FTX, FANT, TX_AMP, ANT_AMP)


def test_stopped_clock_fails(tmp_path):
    data = scenario(**NOMINAL)
    data["clk"] = np.zeros_like(data["clk"])
    write(tmp_path, data)
    with pytest.raises(MeasureError, match="clk"):
        measure(tmp_path)


def test_no_make_fails(tmp_path):
    write(tmp_path, scenario(20e-9, (), (), (), ()), phases=[(30, 80, "isolate")])
    with pytest.raises(MeasureError, match="ever made"):
        measure(tmp_path)


def test_missing_column_fails(nominal, tmp_path):
    text = (nominal / "function.dat").read_text()
    (tmp_path / "function.dat").write_text(text.replace("g_rxser", "g_rx", 1))
    (tmp_path / "phases.txt").write_text((nominal / "phases.txt").read_text())
    with pytest.raises(MeasureError, match="no column g_rxser"):
        measure(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure(tmp_path)


def test_garbled_line_fails(nominal, tmp_path):
    lines = (nominal / "function.dat").read_text().splitlines()
    lines[500] = lines[500].replace(" ", " , ", 1)
    (tmp_path / "function.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "phases.txt").write_text((nominal / "phases.txt").read_text())
    with pytest.raises(MeasureError, match="line 501"):
        measure(tmp_path)


# command line

def run_cli(folder):
    options = {"--vdd": VDD, "--vth": VTH, "--dwell": DWELL, "--ftx": FTX, "--fant": FANT,
               "--tx-amp": TX_AMP, "--ant-amp": ANT_AMP}
    args = [str(item) for pair in options.items() for item in pair]
    return subprocess.run(
        [sys.executable, "-m", "measure.function", "--dir", str(folder), *args],
        cwd=ROOT, capture_output=True, text=True)


def test_cli_reports_errors_on_stderr(short_dwell):
    result = run_cli(short_dwell)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "errors = 1"
    assert "281.500 ns" in result.stderr


@pytest.mark.parametrize("fault", ["missing file", "garbled line", "missing column"])
def test_cli_fails(nominal, tmp_path, fault):
    text = (nominal / "function.dat").read_text()
    if fault == "garbled line":
        text = text.replace("e-", "e_", 1)
    if fault == "missing column":
        text = text.replace("g_rxser", "g_rx", 1)
    if fault != "missing file":
        (tmp_path / "function.dat").write_text(text)
    (tmp_path / "phases.txt").write_text((nominal / "phases.txt").read_text())
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
