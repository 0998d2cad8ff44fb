import argparse
import math
import os
import sys


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def __init__(self, prog):
        super().__init__(prog=prog)
        self.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")

    # a bad option must give one line on stderr like every other failure
    def error(self, message):
        raise MeasureError(message)


def run_folder(value):
    folder = value or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no --dir given and SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def check_finite(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number ({value})")


def one_line(error):
    return " ".join(str(error).split())


def main(prog, parse, measure, argv=None):
    try:
        args = parse(Parser(prog)).parse_args(argv)
        figures = measure(args)
        for name, value in figures.items():
            check_finite(name, value)
    except MeasureError as error:
        print(f"{prog}: {one_line(error)}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"{prog}: {type(error).__name__}: {one_line(error)}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
