import math
import os
import sys

import numpy as np

from measure import MeasureError, main, run_folder, waveform

COLUMNS = ("tx_en", "rst_n", "clk", "ctl_txser", "ctl_txsh", "ctl_rxser", "ctl_rxsh",
           "g_txser", "g_rxser", "ant", "rx")
STATES = ("isolate", "tx", "rx")
PASS_DB = -3.0
BLOCK_DB = -20.0


def read_phases(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")

    phases = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path} line {number}: not start_ns end_ns state")
        try:
            start, end = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path} line {number}: times are not numbers")
        if not (math.isfinite(start) and math.isfinite(end) and end > start):
            raise MeasureError(f"{path} line {number}: phase does not run forward")
        if fields[2] not in STATES:
            raise MeasureError(f"{path} line {number}: unknown state {fields[2]!r}")
        phases.append((start * 1e-9, end * 1e-9, fields[2]))

    if not phases:
        raise MeasureError(f"{path} lists no phase")
    return phases


def decibels(label, ratio):
    if not ratio > 0:
        raise MeasureError(f"{label} has no tone")
    return 20 * math.log10(ratio)


def routed(state, tx_gain, rx_gain):
    if state == "tx":
        return tx_gain >= PASS_DB and rx_gain <= BLOCK_DB
    if state == "rx":
        return rx_gain >= PASS_DB and tx_gain <= BLOCK_DB
    return tx_gain <= BLOCK_DB and rx_gain <= BLOCK_DB


def intervals_above(time, values, level):
    rises = list(waveform.crossings(time, values, level, "rise"))
    falls = list(waveform.crossings(time, values, level, "fall"))
    if values[0] > level:
        rises.insert(0, time[0])
    if values[-1] > level:
        falls.append(time[-1])
    return list(zip(rises, falls))


def intersect(first, second):
    common = []
    i = j = 0
    while i < len(first) and j < len(second):
        start = max(first[i][0], second[j][0])
        end = min(first[i][1], second[j][1])
        if end > start:
            common.append((start, end))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return common


def measure(data_path, phases_path, vdd, vth, dwell, ftx, fant, tx_amp, ant_amp):
    record = waveform.read(data_path, COLUMNS)
    phases = read_phases(phases_path)
    time = record["time"]
    half = vdd / 2
    figures = {}
    reasons = []

    # routing in each phase
    for number, (start, end, state) in enumerate(phases, start=1):
        at_ant = waveform.tone_amplitudes(time, record["ant"], (ftx, fant), start, end)[0]
        at_rx = waveform.tone_amplitudes(time, record["rx"], (ftx, fant), start, end)[1]
        tx_gain = decibels(f"phase {number} ant", at_ant / (tx_amp / 2))
        rx_gain = decibels(f"phase {number} rx", at_rx / (ant_amp / 2))
        figures[f"phase{number}_tx_gain_db"] = tx_gain
        figures[f"phase{number}_rx_gain_db"] = rx_gain
        if not routed(state, tx_gain, rx_gain):
            reasons.append(
                f"phase {number} ({state}, {start * 1e9:.1f} to {end * 1e9:.1f} ns) misrouted: "
                f"tx gain {tx_gain:.2f} dB, rx gain {rx_gain:.2f} dB")

    # both series gates above vth
    overlaps = intersect(intervals_above(time, record["g_txser"], vth),
                         intervals_above(time, record["g_rxser"], vth))
    for start, end in overlaps:
        reasons.append(
            f"both series gates above {vth:.3g} V from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    figures["overlap_ns"] = sum(end - start for start, end in overlaps) * 1e9

    # break before make
    clock = waveform.crossings(time, record["clk"], half, "rise")
    if len(clock) < 2:
        raise MeasureError(f"{data_path}: clk has {len(clock)} rising edges")
    period = float(np.median(np.diff(clock)))
    breaks = np.sort(np.concatenate([
        waveform.crossings(time, record["ctl_txser"], half, "fall"),
        waveform.crossings(time, record["ctl_rxser"], half, "fall"),
        waveform.crossings(time, record["rst_n"], half, "rise")]))
    makes = np.sort(np.concatenate([
        waveform.crossings(time, record["ctl_txser"], half, "rise"),
        waveform.crossings(time, record["ctl_rxser"], half, "rise")]))
    if not len(makes):
        raise MeasureError(f"{data_path}: neither series arm is ever made")

    dwells = []
    for make in makes:
        before = breaks[breaks < make]
        if not len(before):
            reasons.append(f"make at {make * 1e9:.3f} ns has no break before it")
            continue
        gap = make - before[-1]
        dwells.append(gap)
        if gap < (dwell - 0.5) * period:
            reasons.append(
                f"make at {make * 1e9:.3f} ns follows its break by {gap * 1e9:.3f} ns "
                f"({gap / period:.2f} clocks)")
    if not dwells:
        raise MeasureError(f"{data_path}: no make follows a break")

    figures["dwell_ns"] = min(dwells) * 1e9
    figures["makes"] = len(makes)
    figures["errors"] = len(reasons)
    return figures, reasons


def parse(parser):
    parser.add_argument("--file", default="function.dat")
    parser.add_argument("--phases", default="phases.txt")
    for option in ("--vdd", "--vth", "--dwell", "--ftx", "--fant", "--tx-amp", "--ant-amp"):
        parser.add_argument(option, type=float, required=True)
    return parser


def run(args):
    folder = run_folder(args.dir)
    figures, reasons = measure(
        os.path.join(folder, args.file), os.path.join(folder, args.phases),
        args.vdd, args.vth, args.dwell, args.ftx, args.fant, args.tx_amp, args.ant_amp)
    for reason in reasons:
        print(f"measure.function: {reason}", file=sys.stderr)
    return figures


if __name__ == "__main__":
    raise SystemExit(main("measure.function", parse, run))
