"""Datasheet plots (doc/sparams.png, doc/turnaround.png) from the run folders of a signoff run.

The PNG files are generated: run `make plots` again after a new run, with RUN_LABEL naming it.
"""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import waveform

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
TONE = 2.45e9
BAND = (2.40e9, 2.50e9)


def loss_db(network, output, source):
    return -20 * np.log10(np.abs(network.s[:, output, source]))


# the benches sweep wider than the band, for the Touchstone files
def in_band(network):
    inside = (network.f > BAND[0] - 1e3) & (network.f < BAND[1] + 1e3)
    if inside.sum() < 2:
        raise SystemExit(f"{network.name}: fewer than two points in 2.40 to 2.50 GHz")
    return network[inside]


def sparams(runs, out, label):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        tx = in_band(skrf.Network(os.path.join(runs, "tx_sparams", corner, "tx.s3p")))
        rx = in_band(skrf.Network(os.path.join(runs, "rx_sparams", corner, "rx.s3p")))
        ghz = tx.f / 1e9
        axes[0].plot(ghz, loss_db(tx, 0, 1), label=f"Tx {corner}")
        axes[0].plot(rx.f / 1e9, loss_db(rx, 2, 0), "--", label=f"Rx {corner}")
        axes[1].plot(ghz, loss_db(tx, 2, 0), label=corner)
    axes[0].set(xlabel="frequency (GHz)", ylabel="insertion loss (dB)")
    axes[1].set(xlabel="frequency (GHz)", ylabel="ant to rx isolation in Tx (dB)")
    axes[0].legend(fontsize=6, ncol=2)
    axes[1].legend(fontsize=6)
    figure.suptitle(f"extracted core, {label}; written by scripts/datasheet_plots.py", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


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
        raise SystemExit(f"{path}: the mode changes {len(changes)} times, not once")
    return record["time"][changes[0] + 1]


def turnaround(runs, out, label, corner):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    edges = set()
    for name, title in (("to_tx", "Rx to Tx, ant"), ("to_rx", "Tx to Rx, rx")):
        path = os.path.join(runs, "turnaround", corner, name + ".dat")
        record = waveform.read(path, ("mode", "out"))
        time, amplitude = envelope(record)
        gain = 20 * np.log10(np.maximum(2 * amplitude / 0.2, 1e-6))
        axis.plot(time * 1e9, gain, label=title)
        edges.add(round(mode_edge(path, record) * 1e9, 2))
    for edge in sorted(edges):
        axis.axvline(edge, color="grey", linewidth=0.5)
    axis.set(xlabel="time (ns)", ylabel="gain per RF cycle (dB)", ylim=(-60, 2))
    axis.legend(fontsize=7)
    marks = " and ".join(f"{edge:.2f}" for edge in sorted(edges))
    figure.suptitle(f"extracted core, {label}, {corner}, mode edge at {marks} ns;\n"
                    "written by scripts/datasheet_plots.py", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/gleam_antenna/spec")
    parser.add_argument("--label", required=True)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    sparams(args.runs, os.path.join(args.out, "sparams.png"), args.label)
    turnaround(args.runs, os.path.join(args.out, "turnaround.png"), args.label, "tt")


if __name__ == "__main__":
    main()
