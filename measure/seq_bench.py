import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, main, run_folder

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ("model/gleam_antenna.sv", "rtl/seq.sv")

# each top, its bench file and the figure it prints
TOPS = (
    ("seq_bench", "benches/seq_bench.sv", "failures"),
    ("seq_reset", "benches/seq_reset.sv", "unknown_outputs"),
)

SHOWN_LINES = 10


def read_figure(output, name):
    """The count printed once as 'name = N' in output."""
    lines = [line.strip() for line in output.splitlines() if re.match(rf"{name}\b", line.strip())]
    if not lines:
        raise MeasureError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise MeasureError(f"{len(lines)} lines of {name}")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise MeasureError(f"unreadable line {lines[0]!r}")
    return int(found.group(1))


def run(command, folder, log):
    with open(Path(folder, log), "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = Path(folder, log).read_text()
    if done.returncode != 0:
        tail = text.splitlines()[-5:]
        raise MeasureError(f"{command[0]} failed ({done.returncode}): {' | '.join(tail)}")
    return text


def simulate(folder, top, bench):
    sources = [str(ROOT / bench)] + [str(ROOT / path) for path in DESIGN]
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", f"{top}.vvp", *sources], folder,
        f"{top}_iverilog.log")
    return run(["vvp", "-n", f"{top}.vvp"], folder, f"{top}.log")


def parse(parser):
    return parser


def measure(args):
    folder = run_folder(args.dir)
    figures = {}
    for top, bench, name in TOPS:
        output = simulate(folder, top, bench)
        try:
            figures[name] = read_figure(output, name)
        except MeasureError as error:
            raise MeasureError(f"{top}: {error}")

        # the first complaints go to the log beside the figures
        shown = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))][:SHOWN_LINES]
        shown += [line for line in output.splitlines() if line.startswith(top + ":")]
        for line in shown:
            print(line, file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(main("seq_bench", parse, measure))
