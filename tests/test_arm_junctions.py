import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MERGED = ROOT / "build" / "extracted" / "switch_core_merged.spice"
ARMS = {"xtxser": "tx_series", "xtxsh": "tx_shunt", "xrxser": "rx_series", "xrxsh": "rx_shunt"}


def cards(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def values(words):
    found = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            found[name.lower()] = float(value)
    return found


def schematic_devices():
    """every switch device of the arms, with its nets named as the extraction names them"""
    core = {}
    for line in cards(ROOT / "cells" / "switch_core.spice"):
        words = line.split()
        if words[0] in ARMS:
            core[words[0]] = words[1:-1]

    devices = []
    for instance, cell in ARMS.items():
        lines = cards(ROOT / "cells" / f"{cell}.spice")
        ports = next(line.split()[2:] for line in lines if line.startswith(".subckt"))
        outside = dict(zip(ports, core[instance]))
        for line in lines:
            words = line.split()
            if "nfet_01v8" not in line:
                continue
            nets = [outside.get(net, f"{instance}_{net}") for net in words[1:5]]
            devices.append({"name": f"{instance}/{words[0]}", "nets": nets, **values(words[6:])})
    return devices


@pytest.fixture(scope="module")
def extracted():
    result = subprocess.run(["make", "core-netlist"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    devices = {}
    for line in cards(MERGED):
        words = line.split()
        if len(words) > 5 and "nfet_01v8" in words[5]:
            devices[words[2]] = {"nets": words[1:5], **values(words[6:])}
    return devices


def junction(device, net):
    drain, _, source, _ = device["nets"]
    if net == drain:
        return device["ad"], device["pd"]
    if net == source:
        return device["as"], device["ps"]
    raise AssertionError(f"{net} is neither drain nor source of {device}")


def test_every_arm_device_is_read():
    devices = schematic_devices()
    assert len(devices) == 8
    assert all(re.fullmatch(r"x\w+/xm\d", device["name"]) for device in devices)


def test_perimeters_include_the_gate_edges():
    # the kit's bsim4 takes the gate edges out of pd and ps (perimeter mode 1)
    for device in schematic_devices():
        assert device["pd"] > device["w"] and device["ps"] > device["w"], device["name"]


def test_junctions_match_the_extraction(extracted):
    for device in schematic_devices():
        gate = device["nets"][1]
        assert gate in extracted, f"no extracted device on the gate {gate}"
        drawn = extracted[gate]
        for net in (device["nets"][0], device["nets"][2]):
            area, perimeter = junction(device, net)
            drawn_area, drawn_perimeter = junction(drawn, net)
            assert area == pytest.approx(drawn_area, rel=0.005), (device["name"], net)
            assert perimeter == pytest.approx(drawn_perimeter, rel=0.005), (device["name"], net)
