#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
BENCH = "compression_sweep"
DRIVES_DBM = (12, 16, 20, 22, 23, 24, 25, 26)
SMALL_DBM = -10
ONE_DB = 1.0


class SweepError(Exception):
    pass


def read_figures(path):
    if not path.is_file():
        raise SweepError(f"{path} does not exist")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = FIGURE.match(line.strip())
        if not found:
            raise SweepError(f"{path}: {line.strip()!r} is not a line 'name = number'")
        try:
            value = float(found.group(2))
        except ValueError:
            raise SweepError(f"{path}: {line.strip()!r} is not a number")
        if not math.isfinite(value):
            raise SweepError(f"{path}: {line.strip()!r} is not a finite number")
        figures[found.group(1)] = value
    return figures


def corner_curve(path, drives):
    figures = read_figures(path)
    names = ["gain_small_db"]
    for dbm in drives:
        names += [f"gain_{dbm}dbm_db", f"compression_{dbm}dbm_db"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise SweepError(f"{path} has no {', '.join(missing)}")
    curve = [(dbm, figures[f"gain_{dbm}dbm_db"], figures[f"compression_{dbm}dbm_db"]) for dbm in drives]
    return figures["gain_small_db"], curve


def input_p1db(curve):
    """the first drive at which compression reaches 1 dB, interpolated in dB between the drives
    on either side; 'above' or 'below' where the sweep does not bracket it"""
    for index, (dbm, _, lost) in enumerate(curve):
        if lost >= ONE_DB:
            if index == 0:
                return "below"
            low_dbm, _, low = curve[index - 1]
            return low_dbm + (ONE_DB - low) * (dbm - low_dbm) / (lost - low)
    return "above"


def p1db_text(p1db, curve):
    if p1db == "above":
        return f"above {curve[-1][0]} dBm"
    if p1db == "below":
        return f"below {curve[0][0]} dBm"
    return f"{p1db:.2f} dBm"


def corner_file(corner, source, small_gain, curve, p1db):
    lines = [f"# written by scripts/compression_sweep.py from {source}",
             f"corner {corner}",
             f"gain at {SMALL_DBM} dBm: {small_gain:.4f} dB",
             "",
             "available input (dBm)  gain (dB)  compression (dB)"]
    lines += [f"{dbm:>21}  {gain:9.4f}  {lost:16.4f}" for dbm, gain, lost in curve]
    lines += ["", f"input P1dB: {p1db_text(p1db, curve)}"]
    return "\n".join(lines) + "\n"


def summary_file(runs, rows, drives):
    lines = [f"<!-- written by scripts/compression_sweep.py from {runs} -->", "",
             "| corner | " + " | ".join(f"{dbm} dBm" for dbm in drives) + " | input P1dB (dBm) |",
             "|---" * (len(drives) + 2) + "|"]
    for corner, curve, p1db in rows:
        cells = [f"{lost:.3f}" for _, _, lost in curve]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {p1db_text(p1db, curve).removesuffix(' dBm')} |")
    lines += ["", "Compression in dB against the gain at -10 dBm."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the transistors' transmit compression and input P1dB at each corner")
    parser.add_argument("--runs", required=True, help="the spec folder of a signoff sim of the compression_sweep bench")
    parser.add_argument("--corners", required=True, help="comma-separated corners")
    parser.add_argument("-o", "--output", required=True, help="folder for one file a corner and the summary")
    args = parser.parse_args(argv)

    try:
        corners = args.corners.split(",")
        if not all(corners) or len(set(corners)) != len(corners):
            raise SweepError(f"--corners {args.corners!r} is not a list of distinct corners")
        texts = {}
        rows = []
        for corner in corners:
            folder = Path(args.runs) / BENCH / corner
            if not folder.is_dir():
                raise SweepError(f"run folder {folder} does not exist")
            log = folder / "post.log"
            small_gain, curve = corner_curve(log, DRIVES_DBM)
            p1db = input_p1db(curve)
            texts[f"compression_{corner}.txt"] = corner_file(corner, log, small_gain, curve, p1db)
            rows.append((corner, curve, p1db))
        texts["summary.md"] = summary_file(args.runs, rows, DRIVES_DBM)
    except SweepError as error:
        print(f"compression_sweep: {error}", file=sys.stderr)
        return 1

    # nothing is written until every corner has been read
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (output / name).write_text(text)
    sys.stdout.write(texts["summary.md"])
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
