import math
import os
import re

import numpy as np

from measure import MeasureError, main, run_folder, waveform

SETTLED_DB = 0.1
FINAL_CYCLES = 20
SETTLED_CYCLES = 40
NAME = re.compile(r"^[A-Za-z_]\w*$")

# on level of out against the matched ideal of half the open-circuit source, set between
# the 1.8 dB loss that the specification allows and its 25 dB isolation
ON_GAIN_DB = -3.0


def measure(path, freq, vdd, edge, name, src_amp, on_gain_db=ON_GAIN_DB):
    if not NAME.match(name):
        raise MeasureError(f"{name!r} is not a figure name")
    if not src_amp > 0:
        raise MeasureError(f"source amplitude must be positive, not {src_amp}")
    record = waveform.read(path, ("mode", "out"))
    time = record["time"]

    # mode edge
    edges = waveform.crossings(time, record["mode"], vdd / 2, edge)
    if len(edges) != 1:
        raise MeasureError(
            f"{path}: mode has {len(edges)} {edge} crossings of {vdd / 2:.6g} V, not one")
    start = edges[0]

    # envelope, one value per rf cycle
    count = math.floor((time[-1] - start) * freq)
    if count < SETTLED_CYCLES:
        raise MeasureError(f"{path}: only {count} cycles follow the mode edge")
    amplitudes = waveform.cycle_amplitudes(time, record["out"], freq, start, count)
    final = amplitudes[-FINAL_CYCLES:].mean()
    if not (math.isfinite(final) and final > 0):
        raise MeasureError(f"{path}: final amplitude of out is {final:.6g}")

    # off at the edge, on at the end
    def gain_db(amplitude):
        return 20 * math.log10(max(2 * amplitude / src_amp, 1e-30))

    if not gain_db(final) >= on_gain_db:
        raise MeasureError(
            f"{path}: final gain of out is {gain_db(final):.4g} dB, below the on level of "
            f"{on_gain_db:.4g} dB, so the switch is not seen to make within the record")
    if not gain_db(amplitudes[0]) < on_gain_db:
        raise MeasureError(
            f"{path}: out is at {gain_db(amplitudes[0]):.4g} dB in the first cycle after the "
            f"mode edge, already at the on level of {on_gain_db:.4g} dB, so no turn is seen")

    # last cycle outside the band
    limit = 10 ** (SETTLED_DB / 20)
    ratio = amplitudes / final
    outside = np.flatnonzero((ratio > limit) | (ratio < 1 / limit))
    settled = int(outside[-1]) + 1
    if count - settled < SETTLED_CYCLES:
        raise MeasureError(
            f"{path}: out is not shown to settle, only {count - settled} cycles "
            f"stay within {SETTLED_DB} dB of final")

    prefix = name[:-3] if name.endswith("_ns") else name
    return {name: settled / freq * 1e9, f"{prefix}_final_gain_db": gain_db(final)}


def parse(parser):
    parser.add_argument("--file", required=True)
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--edge", choices=["rise", "fall"], required=True)
    parser.add_argument("--name", required=True)
    parser.add_argument("--src-amp", type=float, required=True)
    parser.add_argument("--on-gain-db", type=float, default=ON_GAIN_DB)
    return parser


def run(args):
    path = os.path.join(run_folder(args.dir), args.file)
    return measure(path, args.freq, args.vdd, args.edge, args.name, args.src_amp,
                   args.on_gain_db)


if __name__ == "__main__":
    raise SystemExit(main("measure.settling", parse, run))
