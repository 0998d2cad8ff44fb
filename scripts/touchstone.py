#!/usr/bin/env python3
import argparse
import datetime
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import MeasureError, one_line
from measure.sparams import load

MODES = ("tx", "rx")

# port numbers of tx_sparams and rx_sparams, from 1
PORTS = ("ant", "tx", "rx")
EXTRACTED = {"switch_core": "* switch_core, extracted by the project", "ctrl_driver": "* ctrl_driver, extracted by Magic"}


def corner_conditions(limits, name):
    for corner in limits.get("corner", []):
        if corner.get("name") == name:
            return f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C"
    raise MeasureError(f"corner {name} is not in the limits")


def title(folder, source, mode, corner, conditions):
    # the deck names the drawn cells by their schematics, so the run's own cell file tells which netlists ran
    cells = os.path.join(folder, "cells.spice")
    with open(cells) as netlist:
        lines = netlist.read().splitlines()
    for cell, marker in EXTRACTED.items():
        if marker not in lines:
            raise MeasureError(f"{cells} does not hold the extracted {cell}")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(source), datetime.timezone.utc)
    ports = ", ".join(f"port {number} {name}" for number, name in enumerate(PORTS, 1))
    return (f"! gleam_antenna {mode} mode, corner {corner} ({conditions}), extracted switch_core with core_straps "
            f"and extracted ctrl_driver, signoff sim of {stamp:%Y-%m-%d %H:%M} UTC\n"
            f"! {ports}, each 50 ohm\n")


def main():
    parser = argparse.ArgumentParser(description="Copy the s-parameter runs into Touchstone files for users of the IP.")
    parser.add_argument("--runs", required=True, help="spec folder of a signoff sim of tx_sparams and rx_sparams")
    parser.add_argument("--limits", required=True, help="limits file that defines the corners")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("-o", "--output", required=True, help="folder for the Touchstone files")
    args = parser.parse_args()

    # every file is checked before any is written
    try:
        with open(args.limits, "rb") as file:
            limits = tomllib.load(file)
        copies = []
        for mode in MODES:
            for corner in args.corners.split(","):
                folder = os.path.join(args.runs, f"{mode}_sparams", corner)
                source = os.path.join(folder, f"{mode}.s3p")
                load(source)
                line = title(folder, source, mode, corner, corner_conditions(limits, corner))
                copies.append((source, line, os.path.join(args.output, f"gleam_antenna_{mode}_{corner}.s3p")))
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"touchstone: {one_line(error)}", file=sys.stderr)
        return 1

    os.makedirs(args.output, exist_ok=True)
    for source, line, target in copies:
        with open(source) as data:
            text = data.read()
        partial = target + ".partial"
        with open(partial, "w") as output:
            output.write(line + text)
        os.replace(partial, target)
        print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
