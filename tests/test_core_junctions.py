import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "core_junctions.py"
LIBRARY = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice"
MODELS = {"pw2dn": "sky130_fd_pr__model__parasitic__diode_pw2dn",
          "ps2dn": "sky130_fd_pr__model__parasitic__diode_ps2dn"}


def run(tmp_path, netlist, report, *options):
    output = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), str(report), "-o", str(output), *options],
        capture_output=True, text=True)
    return result, output


def added_diodes(text):
    return re.findall(r"^xjunction_\S+ (\S+) (\S+) (\S+) area=(\S+) perim=(\S+)$", text, re.M)


def capacitance(deck_lines, tmp_path, names):
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join(["junction match", f".lib {LIBRARY} tt"] + deck_lines + [
        ".control", "set num_threads=1", "ac lin 1 1e6 1e6"]
        + [f"let c_{name} = -imag(v{name}#branch)/(2*pi*1e6)\nprint c_{name}" for name in names]
        + [".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = dict(re.findall(r"^c_(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    return {name: float(values[name]) for name in names}


def test_added_junction_matches_kit(tmp_path):
    result, output = run(tmp_path, CASES / "junctions_magic.spice", CASES / "junctions.report")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "C0 xtxser_b1 dnw_txser 22.08f" in text
    diodes = added_diodes(text)
    assert [(anode, cathode) for anode, cathode, *_ in diodes] == [
        ("xtxser_b1", "dnw_txser"), ("vss", "dnw_txser")]

    # the kit's junction of the drawn size against the added diode plus Magic's capacitance
    drawn = {"xtxser_b1": ("pw2dn", 184, 62, 22.08e-15 + 2.2e-18),
             "vss": ("ps2dn", 406, 86, 48.72e-15)}
    lines, names = [], []
    for anode, cathode, model, area, perim in diodes:
        kind, full_area, full_perim, magic = drawn[anode]
        assert model == MODELS[kind]
        assert 0 < float(area) < full_area and 0 < float(perim) < full_perim
        for bias in (1.62, 1.98):
            tag = f"{kind}_{int(bias * 100)}"
            lines += [f"vkit_{tag} kit_{tag} 0 dc {bias} ac 1",
                      f"xkit_{tag} 0 kit_{tag} {model} area={full_area} perim={full_perim}",
                      f"vsum_{tag} sum_{tag} 0 dc {bias} ac 1",
                      f"xsum_{tag} 0 sum_{tag} {model} area={area} perim={perim}",
                      f"csum_{tag} sum_{tag} 0 {magic}"]
            names += [f"kit_{tag}", f"sum_{tag}"]
    values = capacitance(lines, tmp_path, names)
    for name in names[::2]:
        kit, total = values[name], values[name.replace("kit_", "sum_")]
        assert abs(total / kit - 1) < 0.05, (name, kit, total)


def test_scale_follows_magic_capacitance(tmp_path):
    # doubling Magic's capacitance must shrink the added diode
    netlist = tmp_path / "double.spice"
    netlist.write_text((CASES / "junctions_magic.spice").read_text()
                       .replace("22.08f", "44.16f").replace("0.0022p", "0.0044p"))
    first, first_output = run(tmp_path, CASES / "junctions_magic.spice", CASES / "junctions.report")
    (tmp_path / "first.spice").write_text(first_output.read_text())
    second, second_output = run(tmp_path, netlist, CASES / "junctions.report")
    assert first.returncode == 0 and second.returncode == 0
    single = float(added_diodes((tmp_path / "first.spice").read_text())[0][3])
    double = float(added_diodes(second_output.read_text())[0][3])
    assert double < single - 20


@pytest.mark.parametrize("change, message", [
    (("xtxser_b1 dnw_txser area", "xtxsh_b3 dnw_txser area"), "no net xtxsh_b3"),
    (("area=184", "area=abc"), "cannot read"),
    (("perim=62", "perim=0"), "positive"),
    (("junction pw2dn", "junction pw2nw"), "unknown junction"),
])
def test_bad_report_fails(tmp_path, change, message):
    report = tmp_path / "bad.report"
    report.write_text((CASES / "junctions.report").read_text().replace(*change))
    result, output = run(tmp_path, CASES / "junctions_magic.spice", report)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()


def test_report_without_junctions_fails(tmp_path):
    report = tmp_path / "empty.report"
    report.write_text("strap tx tx_series 0.25\n")
    result, _ = run(tmp_path, CASES / "junctions_magic.spice", report)
    assert result.returncode == 1 and "no junction lines" in result.stderr


def test_magic_capacitance_above_kit_adds_nothing(tmp_path):
    # Magic's linear capacitance above the junction: no diode, and the excess is printed
    netlist = tmp_path / "large.spice"
    netlist.write_text((CASES / "junctions_magic.spice").read_text().replace("48.72f", "80f"))
    result, output = run(tmp_path, netlist, CASES / "junctions.report")
    assert result.returncode == 0, result.stderr
    assert [anode for anode, *_ in added_diodes(output.read_text())] == ["xtxser_b1"]
    line = next(line for line in result.stdout.splitlines() if line.startswith("ps2dn"))
    errors = [float(word.rstrip("%")) for word in line.split("error ")[1].split()]
    assert "scale 0.0000" in line and all(15 < error < 25 for error in errors), line


@pytest.mark.parametrize("change, message", [
    (("switch_core", "other_core"), "no subcircuit switch_core"),
    (("22.08f", "220f"), "more than twice"),
    ((" w=5 l=0.3", " l=0.3"), "no w or l"),
])
def test_bad_netlist_fails(tmp_path, change, message):
    netlist = tmp_path / "bad.spice"
    netlist.write_text((CASES / "junctions_magic.spice").read_text().replace(*change))
    result, output = run(tmp_path, netlist, CASES / "junctions.report")
    assert result.returncode == 1 and message in result.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    result, _ = run(tmp_path, tmp_path / "absent.spice", CASES / "junctions.report")
    assert result.returncode == 1


def test_probe_view_names_nets_as_the_schematic(tmp_path):
    probe = tmp_path / "probe.spice"
    result, output = run(tmp_path, CASES / "junctions_magic.spice", CASES / "junctions.report",
                         "--probe-output", str(probe), "--instances", "xtxser")
    assert result.returncode == 0, result.stderr
    text = probe.read_text()
    assert "X0 tx g1 ant xtxser.b1 sky130_fd_pr__nfet_01v8" in text
    assert "C0 xtxser.b1 dnw_txser 22.08f" in text
    assert re.search(r"^xjunction_xtxser_b1_dnw_txser xtxser\.b1 dnw_txser ", text, re.M)
    assert "xtxser_b1 " not in text.replace("xjunction_xtxser_b1_", "")
    assert output.read_text().count("xtxser_b1") > text.count("xtxser_b1")


def test_parallel_fingers_merge(tmp_path):
    merged = tmp_path / "merged.spice"
    result, output = run(tmp_path, CASES / "junctions_magic.spice", CASES / "junctions.report",
                         "--merged-output", str(merged))
    assert result.returncode == 0, result.stderr
    devices = [line for line in merged.read_text().splitlines() if "nfet" in line]
    # X2 has drain and source the other way round, so its ad and as swap into X0's
    assert devices[0] == ("X0 tx g1 ant xtxser_b1 sky130_fd_pr__nfet_01v8 "
                          "ad=3.45 pd=17.58 as=2.45 ps=16.58 w=10 l=0.15 nf=2")
    assert devices[1].startswith("X3 tx g2 ant xtxser_b1 ") and devices[1].endswith("w=5 l=0.15 nf=1")
    assert devices[2].startswith("X4 tx g1 ant ") and devices[2].endswith("w=5 l=0.3 nf=1")
    assert len(devices) == 3
    assert "C0 xtxser_b1 dnw_txser 22.08f" in merged.read_text()
    assert "xjunction" not in merged.read_text()
    assert output.read_text().count("nf=2") == 1


def test_junction_models_drop_only_the_series_resistance(tmp_path):
    models = tmp_path / "models.spice"
    result, output = run(tmp_path, CASES / "junctions_magic.spice", CASES / "junctions.report",
                         "--models-output", str(models))
    assert result.returncode == 0, result.stderr
    text = models.read_text()
    kit = Path(LIBRARY).parent / "continuous" / "models_diodes.spice"
    kit_lines = kit.read_text().splitlines()
    for kind in ("pw2dn", "ps2dn"):
        name = MODELS[kind]
        start = next(i for i, line in enumerate(kit_lines) if line.split()[:2] == [".subckt", name])
        end = next(i for i in range(start, len(kit_lines)) if kit_lines[i].split()[:2] == [".ends", name])
        block = [line.replace(name, f"junction_{kind}") for line in kit_lines[start:end + 1]]
        kept = [line for line in block if not re.match(r"^\+\s*rs\s*=", line)]
        assert len(block) - len(kept) == 1
        assert "\n".join(kept) in text
    assert not re.search(r"^\+\s*rs\s*=", text, re.M)
    assert re.search(r"^xjunction_xtxser_b1_dnw_txser xtxser_b1 dnw_txser junction_pw2dn ",
                     output.read_text(), re.M)


def test_junction_models_need_the_kit(tmp_path):
    result, _ = run(tmp_path, CASES / "junctions_magic.spice", CASES / "junctions.report",
                    "--models-output", str(tmp_path / "models.spice"),
                    "--pdk-root", str(tmp_path / "nokit"))
    assert result.returncode == 1 and "no kit diode models" in result.stderr


def run_merged(tmp_path, netlist=CASES / "junctions_merged.spice", report=CASES / "junctions_merged.report",
               schematic=CASES / "junctions_schematic.spice"):
    return run(tmp_path, netlist, report, "--schematic", str(schematic),
               "--merged-output", str(tmp_path / "merged.spice"))


def changed(tmp_path, case, *changes):
    text = (CASES / case).read_text()
    for change in changes:
        assert change[0] in text, change
        text = text.replace(*change)
    path = tmp_path / f"changed_{case}"
    path.write_text(text)
    return path


def test_island_on_vss_sits_between_vss_and_its_well(tmp_path):
    result, output = run_merged(tmp_path)
    assert result.returncode == 0, result.stderr
    notes = [line for line in result.stdout.splitlines() if "joins" in line]
    assert notes == ["pw2dn xtxsh_b2 dnw_txsh: the layout joins xtxsh_b2 to vss, "
                     "so this junction sits between vss and dnw_txsh"]
    assert (tmp_path / "merged.spice").read_text().count("nfet") == 2

    diodes = {name: rest for name, *rest in re.findall(
        r"^xjunction_(\S+) (\S+) (\S+) (\S+) area=(\S+) perim=(\S+)$", output.read_text(), re.M)}
    assert sorted(diodes) == ["vss_dnw_txsh", "xtxsh_b1_dnw_txsh", "xtxsh_b2_dnw_txsh"]
    assert diodes["xtxsh_b2_dnw_txsh"][:3] == ["vss", "dnw_txsh", MODELS["pw2dn"]]
    assert diodes["vss_dnw_txsh"][:3] == ["vss", "dnw_txsh", MODELS["ps2dn"]]

    # both junctions on vss share Magic's 70.80 fF, so one scale sizes both
    island, well = diodes["xtxsh_b2_dnw_txsh"], diodes["vss_dnw_txsh"]
    assert float(island[3]) / 184 == pytest.approx(float(well[3]) / 406, rel=1e-4)
    lines, names = [], []
    for bias in (1.62, 1.98):
        tag = str(int(bias * 100))
        lines += [f"vkit_{tag} kit_{tag} 0 dc {bias} ac 1",
                  f"xkitp_{tag} 0 kit_{tag} {MODELS['pw2dn']} area=184 perim=62",
                  f"xkits_{tag} 0 kit_{tag} {MODELS['ps2dn']} area=406 perim=86",
                  f"vsum_{tag} sum_{tag} 0 dc {bias} ac 1",
                  f"xsump_{tag} 0 sum_{tag} {MODELS['pw2dn']} area={island[3]} perim={island[4]}",
                  f"xsums_{tag} 0 sum_{tag} {MODELS['ps2dn']} area={well[3]} perim={well[4]}",
                  f"csum_{tag} sum_{tag} 0 70.80f"]
        names += [f"kit_{tag}", f"sum_{tag}"]
    values = capacitance(lines, tmp_path, names)
    for name in names[::2]:
        kit, total = values[name], values[name.replace("kit_", "sum_")]
        assert abs(total / kit - 1) < 0.05, (name, kit, total)


def test_schematic_leaves_a_core_with_every_island_alone(tmp_path):
    result, _ = run(tmp_path, CASES / "junctions_magic.spice", CASES / "junctions.report",
                    "--schematic", str(CASES / "junctions_schematic.spice"))
    assert result.returncode == 0, result.stderr
    assert "joins" not in result.stdout


def test_missing_island_without_schematic_fails(tmp_path):
    result, output = run(tmp_path, CASES / "junctions_merged.spice", CASES / "junctions_merged.report")
    assert result.returncode == 1 and "no net xtxsh_b2" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("case, changes, message", [
    # the schematic keeps the island, so the extraction lost it for another reason
    ("junctions_stack.spice", [("xm2 rf g2 n1 vss", "xm2 rf g2 n1 b2"), ("xrb2 vss vss", "xrb2 b2 vss")],
     "no net xtxsh_b2, which the schematic holds"),
    # a second island missing where one body is on vss
    ("junctions_merged.report", [("xtxsh_b1 dnw", "xtxsh_b7 dnw")],
     "2 islands of xtxsh against 1 of its transistors"),
    # an island of no instance
    ("junctions_merged.report", [("xtxsh_b2 dnw", "xtxhs_b2 dnw")], "no instance of the schematic owns it"),
    # a well that is not in the extraction
    ("junctions_merged.report", [("vss dnw_txsh", "vss dnw_txsx")], "no net dnw_txsx"),
    # the extraction puts no transistor of the stack on vss
    ("junctions_merged.spice", [("xtxsh_n1 vss sky130", "xtxsh_n1 xtxsh_b1 sky130"),
                                ("tx vss sky130", "tx xtxsh_b1 sky130")],
     "no transistor of xtxsh with its body on vss"),
    ("junctions_schematic.spice", [("junctions_stack.spice", "absent.spice")], "no schematic file"),
    ("junctions_schematic.spice", [(".subckt switch_core", ".subckt other_core")], "no subcircuit switch_core"),
    ("junctions_schematic.spice", [("xtxsh tx ctl vss stack", "xtxsh tx vss stack")], "gives stack 2 nets, not 3"),
])
def test_missing_net_for_another_reason_fails(tmp_path, case, changes, message):
    path = changed(tmp_path, case, *changes)
    if case == "junctions_stack.spice":
        schematic = changed(tmp_path, "junctions_schematic.spice", ("junctions_stack.spice", path.name))
        result, output = run_merged(tmp_path, schematic=schematic)
    elif case == "junctions_schematic.spice":
        # beside the stack file that it includes
        (tmp_path / "junctions_stack.spice").write_text((CASES / "junctions_stack.spice").read_text())
        result, output = run_merged(tmp_path, schematic=path)
    elif case.endswith(".report"):
        result, output = run_merged(tmp_path, report=path)
    else:
        result, output = run_merged(tmp_path, netlist=path)
    assert result.returncode == 1, result.stdout
    assert message in result.stderr, result.stderr
    assert not output.exists() and not (tmp_path / "merged.spice").exists()
