import argparse
import re
import sys
from pathlib import Path

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$")


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report: {path}")
    return path.read_text(errors="replace")


def count(text, path):
    if not text.isdigit():
        raise ReportError(f"unreadable count '{text}' in {path}")
    return int(text)


def route_markers(path):
    markers = 0
    for line in read(path).splitlines():
        if line.startswith("violation type:"):
            markers += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"unexpected line in {path}: {line}")
    return markers


def violations(reports, logs):
    """Detailed route markers plus antenna pin violations of the last antenna check after the last route pass."""
    log = logs / "5_2_route.log"
    lines = read(log).splitlines()

    last_route = None
    for index, line in enumerate(lines):
        if ROUTE_COUNT.match(line):
            last_route = index
    if last_route is None:
        raise ReportError(f"no violation count in {log}")
    routing = count(ROUTE_COUNT.match(lines[last_route]).group(1), log)

    # each antenna check prints its nets, then its pins on the next line
    checks = []
    tail = lines[last_route + 1:]
    for index, line in enumerate(tail):
        if match := ANTENNA_NETS.match(line):
            pins = ANTENNA_PINS.match(tail[index + 1]) if index + 1 < len(tail) else None
            if not pins:
                raise ReportError(f"antenna check without its pin count in {log}")
            checks.append((count(match.group(1), log), count(pins.group(1), log)))
        elif ANTENNA_PINS.match(line) and not (index and ANTENNA_NETS.match(tail[index - 1])):
            raise ReportError(f"antenna check without its net count in {log}")
    if not checks:
        raise ReportError(f"no antenna check after the last route pass in {log}")
    nets, pins = checks[-1]
    if (pins == 0) != (nets == 0):
        raise ReportError(f"antenna counts disagree in {log}: {nets} nets, {pins} pins")

    drc_report = reports / "5_route_drc.rpt"
    markers = route_markers(drc_report)
    if markers != routing:
        raise ReportError(f"{drc_report} holds {markers} violations, {log} reports {routing}")

    antenna_report = reports / "drt_antennas.log"
    if bool(read(antenna_report).strip()) != (pins > 0):
        raise ReportError(f"{antenna_report} does not match {pins} antenna pin violations in {log}")

    return routing + pins


def main():
    parser = argparse.ArgumentParser(description="routing and antenna violations of the routed design")
    parser.add_argument("reports", type=Path, help="the flow's reports folder")
    parser.add_argument("logs", type=Path, help="the flow's logs folder")
    args = parser.parse_args()
    try:
        total = violations(args.reports, args.logs)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
