"""Datasheet plots (doc/sparams.png, doc/return_loss.png, doc/compression.png, doc/turnaround.png)
from the run folders of a signoff run.

The PNG files are generated: run `make plots` again after a new run, with RUN_LABEL naming it.
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, one_line, waveform
from measure.sparams import ANT, RX, TX, load
import datasheet
import model_sweep

TONE = 2.45e9
BAND = (2.40e9, 2.50e9)
POINTS_DBM = (16, 20, 22, 23, 24, 25, 26)
POINTS_BENCH = "compression_sweep"
COMPRESSION_ROW = "compression"
DPI = 90


class PlotError(Exception):
    pass


def loss_db(network, output, source):
    return -20 * np.log10(np.abs(network.s[:, output, source]))


# the benches sweep wider than the band, for the Touchstone files
def in_band(path):
    try:
        network = load(path)
    except MeasureError as error:
        raise PlotError(one_line(error))
    inside = (network.f > BAND[0] - 1e3) & (network.f < BAND[1] + 1e3)
    if inside.sum() < 2:
        raise PlotError(f"{path}: fewer than two points in 2.40 to 2.50 GHz")
    return network[inside]


def networks(runs, corners):
    found = {}
    for corner in corners:
        found[corner] = {mode: in_band(os.path.join(runs, f"{mode}_sparams", corner, f"{mode}.s3p"))
                         for mode in ("tx", "rx")}
    return found


def source(runs, bench):
    try:
        return datasheet.bench_source(runs, bench)
    except datasheet.DatasheetError as error:
        raise PlotError(one_line(error))


def sparams(runs, corners, out, label):
    netlist = source(runs, "tx_sparams")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for number, (corner, modes) in enumerate(networks(runs, corners).items()):
        tx, rx = modes["tx"], modes["rx"]
        colour = f"C{number}"
        axes[0].plot(tx.f / 1e9, loss_db(tx, ANT, TX), color=colour, label=f"Tx {corner}")
        axes[0].plot(rx.f / 1e9, loss_db(rx, RX, ANT), "--", color=colour, label=f"Rx {corner}")
        axes[1].plot(tx.f / 1e9, loss_db(tx, RX, ANT), color=colour, label=corner)
    axes[0].set(xlabel="frequency (GHz)", ylabel="insertion loss (dB)")
    axes[1].set(xlabel="frequency (GHz)", ylabel="ant to rx isolation in Tx (dB)")
    axes[0].legend(fontsize=6, ncol=2)
    axes[1].legend(fontsize=6)
    figure.suptitle(f"{netlist}, {label}; written by scripts/datasheet_plots.py", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def return_loss(runs, corners, out, label):
    netlist = source(runs, "tx_sparams")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    ports = {"tx": (("ant", ANT, "-"), ("tx", TX, "--")), "rx": (("ant", ANT, "-"), ("rx", RX, "--"))}
    for number, (corner, modes) in enumerate(networks(runs, corners).items()):
        for axis, mode in zip(axes, ("tx", "rx")):
            network = modes[mode]
            for name, port, style in ports[mode]:
                axis.plot(network.f / 1e9, loss_db(network, port, port), style, color=f"C{number}",
                          label=f"{name} {corner}")
    axes[0].set(xlabel="frequency (GHz)", ylabel="return loss (dB)", title="transmit")
    axes[1].set(xlabel="frequency (GHz)", title="receive")
    for axis in axes:
        axis.title.set_fontsize(8)
        axis.legend(fontsize=6, ncol=2)
    figure.suptitle(f"{netlist}, {label}, ports of the path that is on;\n"
                    "written by scripts/datasheet_plots.py", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def model_curves(model_runs, corners):
    curves = {}
    for corner in corners:
        folder = Path(model_runs) / "model" / corner
        try:
            figures = model_sweep.read_figures(folder / "command.log")
            dbm, _, lost = model_sweep.compression(model_sweep.read_curve(folder / "model_sweep.txt"),
                                                   -figures["model_tx_il_db"])
        except model_sweep.SweepError as error:
            raise PlotError(one_line(error))
        curves[corner] = (dbm, lost)
    return curves


def transient_points(runs, corners):
    try:
        values = datasheet.read_values(os.path.join(runs, "values.csv"))
    except datasheet.DatasheetError as error:
        raise PlotError(one_line(error))
    if COMPRESSION_ROW not in values:
        raise PlotError(f"{runs}/values.csv holds no figure of row {COMPRESSION_ROW}")
    points = {}
    for figure in values[COMPRESSION_ROW]:
        if figure["where"] in points:
            raise PlotError(f"row {COMPRESSION_ROW} has two figures at {figure['where']}")
        points[figure["where"]] = figure["value"]
    missing = [corner for corner in corners if corner not in points]
    if missing:
        raise PlotError(f"row {COMPRESSION_ROW} has no figure at {', '.join(missing)}")
    return points


def record_points(folder, corners):
    """transistor compression at the drives of POINTS_DBM at each corner that the record run holds"""
    names = [f"compression_{dbm}dbm_db" for dbm in POINTS_DBM]
    points = {}
    for corner in corners:
        corner_folder = Path(folder) / POINTS_BENCH / corner
        if not corner_folder.is_dir():
            continue
        try:
            figures = datasheet.read_log(corner_folder / "post.log", names)
        except datasheet.DatasheetError as error:
            raise PlotError(one_line(error))
        points[corner] = [figures[name] for name in names]
    if not points:
        raise PlotError(f"{folder}/{POINTS_BENCH} holds no corner")
    return points


def compression(runs, model_runs, corners, out, label, model_label, points_folder=None, points_label=None):
    curves = model_curves(model_runs, corners)
    transient = transient_points(runs, corners)
    recorded = record_points(points_folder, corners) if points_folder else {}
    transient_netlist = source(runs, "compression")
    model_netlist = source(model_runs, "model")

    figure, axis = plt.subplots(figsize=(6, 3.6))
    for number, corner in enumerate(corners):
        dbm, lost = curves[corner]
        axis.plot(dbm, lost, color=f"C{number}", label=f"model {corner}")
        axis.plot([12], [transient[corner]], "o", color=f"C{number}", markersize=4)
        if corner in recorded:
            axis.plot(POINTS_DBM, recorded[corner], "s", color=f"C{number}", markersize=4)
    axis.set(xlabel="available input power at tx (dBm)", ylabel="Tx-mode gain compression (dB)",
             xlim=(0, 26))
    axis.legend(fontsize=7)
    lines = [f"lines: model fitted on the {model_netlist}, {model_label}",
             f"circles: transistor transient at 12 dBm, {transient_netlist}, {label}"]
    if recorded:
        lines.append(f"squares: transistors at {', '.join(map(str, POINTS_DBM))} dBm, {points_label}, "
                     f"{', '.join(recorded)} only")
    else:
        lines.append("no transistor point above 12 dBm")
    figure.suptitle("\n".join(lines + ["written by scripts/datasheet_plots.py"]), fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def envelope(record):
    time = record["time"]
    period = 1 / TONE
    starts = np.arange(time[0], time[-1] - period, period)
    amplitude = waveform.cycle_amplitudes(time, record["out"], TONE, starts[0], len(starts))
    return starts + period, amplitude


def mode_edge(path, record):
    high = record["mode"] > (record["mode"].max() + record["mode"].min()) / 2
    changes = np.flatnonzero(high[1:] != high[:-1])
    if len(changes) != 1:
        raise PlotError(f"{path}: the mode changes {len(changes)} times, not once")
    return record["time"][changes[0] + 1]


def turnaround(runs, out, label, corner):
    netlist = source(runs, "turnaround")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    edges = set()
    for name, title in (("to_tx", "Rx to Tx, ant"), ("to_rx", "Tx to Rx, rx")):
        path = os.path.join(runs, "turnaround", corner, name + ".dat")
        try:
            record = waveform.read(path, ("mode", "out"))
        except MeasureError as error:
            raise PlotError(one_line(error))
        time, amplitude = envelope(record)
        gain = 20 * np.log10(np.maximum(2 * amplitude / 0.2, 1e-6))
        axis.plot(time * 1e9, gain, label=title)
        edges.add(round(mode_edge(path, record) * 1e9, 2))
    for edge in sorted(edges):
        axis.axvline(edge, color="grey", linewidth=0.5)
    axis.set(xlabel="time (ns)", ylabel="gain per RF cycle (dB)", ylim=(-60, 2))
    axis.legend(fontsize=7)
    marks = " and ".join(f"{edge:.2f}" for edge in sorted(edges))
    figure.suptitle(f"{netlist}, {label}, {corner}, mode edge at {marks} ns;\n"
                    "written by scripts/datasheet_plots.py", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots")
    parser.add_argument("--runs", default="build/signoff/gleam_antenna/spec")
    parser.add_argument("--label", required=True)
    parser.add_argument("--model-runs", help="spec folder of another run that holds the model bench")
    parser.add_argument("--model-label")
    parser.add_argument("--points", help="spec folder of a compression_sweep record run")
    parser.add_argument("--points-label")
    parser.add_argument("--config", default="signoff/gleam_antenna.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    try:
        if bool(args.model_runs) != bool(args.model_label):
            raise PlotError("--model-runs and --model-label go together")
        if bool(args.points) != bool(args.points_label):
            raise PlotError("--points and --points-label go together")
        _, corners = datasheet.read_config(args.config)
        if not corners:
            raise PlotError(f"{args.config} names no corners")
        model_runs = args.model_runs or args.runs
        model_label = args.model_label or args.label
        sparams(args.runs, corners, os.path.join(args.out, "sparams.png"), args.label)
        return_loss(args.runs, corners, os.path.join(args.out, "return_loss.png"), args.label)
        compression(args.runs, model_runs, corners, os.path.join(args.out, "compression.png"), args.label,
                    model_label, args.points, args.points_label)
        turnaround(args.runs, os.path.join(args.out, "turnaround.png"), args.label, "tt")
    except (PlotError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_plots: {one_line(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
