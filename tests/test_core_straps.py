import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "layout" / "switch_core.report"
STRAPS = ROOT / "cells" / "core_straps.spice"
PORTS = {"tx": "rtx", "ant": "rant", "rx": "rrx", "vss": "rvss"}


@pytest.fixture(scope="module")
def report():
    result = subprocess.run(["make", "layout"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return REPORT.read_text()


def printed_straps(text):
    straps = {}
    for line in text.splitlines():
        if line.startswith("strap "):
            match = re.fullmatch(r"strap (\w+) (\w+) ([0-9.]+)", line)
            assert match, f"cannot read {line!r}"
            straps.setdefault(match[1], []).append(float(match[3]))
    return straps


def netlist_straps():
    values = {}
    for line in STRAPS.read_text().splitlines():
        words = line.split()
        if words and words[0] in PORTS.values():
            values[words[0]] = float(words[3])
    return values


def test_every_port_has_a_printed_strap(report):
    assert set(printed_straps(report)) == set(PORTS)


def test_netlist_holds_the_largest_printed_strap(report):
    printed = printed_straps(report)
    netlist = netlist_straps()
    for port, element in PORTS.items():
        assert netlist[element] == pytest.approx(max(printed[port]), abs=0.0005), port


def test_each_arm_has_both_ends_printed(report):
    arms = {}
    for line in report.splitlines():
        if line.startswith("strap "):
            _, port, arm, _ = line.split()
            arms.setdefault(arm, set()).add(port)
    assert arms == {"tx_series": {"tx", "ant"}, "tx_shunt": {"tx", "vss"},
                    "rx_series": {"ant", "rx"}, "rx_shunt": {"rx", "vss"}}


MACRO_REPORT = ROOT / "build" / "layout" / "switch_macro.report"
MACRO_STRAPS = ROOT / "cells" / "macro_straps.spice"


def test_macro_straps_hold_the_printed_extensions(report):
    printed = printed_straps(MACRO_REPORT.read_text())
    assert printed.keys() == PORTS.keys()
    values = {}
    for line in MACRO_STRAPS.read_text().splitlines():
        words = line.split()
        if words and words[0] in PORTS.values():
            values[words[0]] = float(words[3])
    for port, element in PORTS.items():
        assert len(printed[port]) == 1, port
        assert values[element] == pytest.approx(printed[port][0], abs=0.0005), port
