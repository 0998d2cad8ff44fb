#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)$")
POINTS_DBM = (0.0, 12.0, 18.0, 25.0)
FROM_DBM, TO_DBM = 0.0, 25.0


class SweepError(Exception):
    pass


def read_figures(path):
    if not path.is_file():
        raise SweepError(f"{path} does not exist")
    figures = {}
    for line in path.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise SweepError(f"{path}: {line.strip()!r} is not a number")
    for name in ("p1db_dbm", "model_tx_il_db"):
        if name not in figures:
            raise SweepError(f"{path} has no {name}")
    return figures


def read_curve(path):
    if not path.is_file():
        raise SweepError(f"{path} does not exist")
    try:
        curve = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise SweepError(f"cannot read {path}: {' '.join(str(error).split())}")
    if curve.shape[1] != 2 or not np.isfinite(curve).all():
        raise SweepError(f"{path} is not two columns of numbers")
    dbm = curve[:, 0]
    if np.any(np.diff(dbm) <= 0):
        raise SweepError(f"{path} does not rise in power")
    if dbm[0] > FROM_DBM + 1e-6 or dbm[-1] < TO_DBM - 1e-6:
        raise SweepError(f"{path} covers {dbm[0]:g} to {dbm[-1]:g} dBm, not {FROM_DBM:g} to {TO_DBM:g}")
    return curve


def compression(curve, small_gain_db):
    """compression in dB against the small-signal gain, for the sweep from 0 to 25 dBm"""
    inside = (curve[:, 0] >= FROM_DBM - 1e-6) & (curve[:, 0] <= TO_DBM + 1e-6)
    dbm = curve[inside, 0]
    return dbm, curve[inside, 1], small_gain_db - curve[inside, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's transmit compression from 0 to 25 dBm at each corner")
    parser.add_argument("--runs", required=True, help="the spec folder of a signoff sim of the model bench")
    parser.add_argument("--corners", required=True, help="comma-separated corners")
    parser.add_argument("-o", "--output", required=True, help="folder for one curve a corner")
    args = parser.parse_args(argv)

    try:
        output = Path(args.output)
        output.mkdir(parents=True, exist_ok=True)
        rows = []
        for corner in args.corners.split(","):
            folder = Path(args.runs) / "model" / corner
            figures = read_figures(folder / "command.log")
            dbm, gain, lost = compression(read_curve(folder / "model_sweep.txt"), -figures["model_tx_il_db"])
            lines = ["# written by scripts/model_sweep.py from the model bench at corner " + corner,
                     "# available input dBm, gain dB, compression dB"]
            lines += [f"{p:.2f} {g:.6f} {c:.6f}" for p, g, c in zip(dbm, gain, lost)]
            (output / f"compression_{corner}.txt").write_text("\n".join(lines) + "\n")
            at = [float(np.interp(point, dbm, lost)) for point in POINTS_DBM]
            rows.append((corner, figures["model_tx_il_db"], *at, figures["p1db_dbm"]))
    except SweepError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1

    print("| corner | loss (dB) | " + " | ".join(f"compression at {p:g} dBm (dB)" for p in POINTS_DBM)
          + " | input P1dB (dBm) |")
    print("|---" * (len(POINTS_DBM) + 3) + "|")
    for corner, loss, *values in rows:
        print(f"| {corner} | {loss:.3f} | " + " | ".join(f"{value:.3f}" for value in values[:-1])
              + f" | {values[-1]:.2f} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
