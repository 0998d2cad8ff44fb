"""Simulation views of Magic's netlist of the drawn switch core.

Magic writes every gate finger as its own transistor, which makes a transient of
the core about fifty times slower than one device of many fingers, so parallel
fingers are merged as netgen merges them for LVS. Magic also gives each well
junction a linear area capacitance only. The junction diodes added here are the
kit's own, scaled so that diode and Magic's capacitance together equal the
kit's junction of the drawn size at the two supply extremes. A p-well island that the
layout joins to vss is gone from the extraction, and its junction then sits between vss
and its well.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

MODELS = {
    "pw2dn": "sky130_fd_pr__model__parasitic__diode_pw2dn",
    "ps2dn": "sky130_fd_pr__model__parasitic__diode_ps2dn",
}
LOCAL_MODELS = {"pw2dn": "junction_pw2dn", "ps2dn": "junction_ps2dn"}
BIASES = (1.62, 1.98)
TEST_FREQ = 1e6
JUNCTION = re.compile(
    r"^junction\s+(?P<kind>\w+)\s+(?P<anode>\S+)\s+(?P<cathode>\S+)\s+"
    r"area=(?P<area>[0-9.eE+-]+)\s+perim=(?P<perim>[0-9.eE+-]+)\s*$")
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class JunctionError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?\d+)?)([afpnum]?)\w*", text.lower())
    if not match:
        raise JunctionError(f"cannot read the number {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def junction_models(pdk_root):
    # the kit's two junction subcircuits with their series resistance removed: rs is written
    # for an area in square metres, but the kit's cj and every instance give the area in
    # square microns, so rs comes out near 1e-11 ohm, and a node joined by 1e11 S stops the
    # transient of the whole core; the capacitance and current terms are untouched
    path = Path(pdk_root) / "sky130A/libs.tech/combined/continuous/models_diodes.spice"
    if not path.is_file():
        raise JunctionError(f"no kit diode models at {path}")
    lines = path.read_text().splitlines()
    text = []
    for kind, model in MODELS.items():
        start = next((index for index, line in enumerate(lines)
                      if line.split()[:2] == [".subckt", model]), None)
        if start is None:
            raise JunctionError(f"{path} has no subcircuit {model}")
        end = next((index for index in range(start, len(lines))
                    if lines[index].split()[:2] == [".ends", model]), None)
        if end is None:
            raise JunctionError(f"{path} does not end the subcircuit {model}")
        block = lines[start:end + 1]
        series = [line for line in block if re.match(r"^\+\s*rs\s*=", line)]
        if len(series) != 1:
            raise JunctionError(f"{model} in {path} has {len(series)} rs lines, not one")
        block = [line for line in block if line not in series]
        block = [line.replace(model, LOCAL_MODELS[kind]) for line in block]
        text += block + [""]
    return "\n".join(text)


def read_report(path):
    junctions = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith("junction"):
            continue
        match = JUNCTION.match(line)
        if not match:
            raise JunctionError(f"{path}:{number}: cannot read {line!r}")
        if match["kind"] not in MODELS:
            raise JunctionError(f"{path}:{number}: unknown junction {match['kind']}")
        area, perim = float(match["area"]), float(match["perim"])
        if not (area > 0 and perim > 0):
            raise JunctionError(f"{path}:{number}: area and perimeter must be positive")
        junctions.append({"kind": match["kind"], "anode": match["anode"],
                          "cathode": match["cathode"], "area": area, "perim": perim})
    if not junctions:
        raise JunctionError(f"{path} has no junction lines")
    return junctions


def read_netlist(path, cell):
    lines = Path(path).read_text().splitlines()
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise JunctionError(f"{path} has no subcircuit {cell}")

    # nets and capacitors of the cell, continuation lines joined
    body = []
    for line in lines[start:end]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:]
        else:
            body.append(line)
    nets = set(body[0].split()[2:])
    capacitors = []
    for line in body[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "cC" and len(words) >= 4:
            capacitors.append((words[1], words[2], spice_number(words[3])))
            nets.update(words[1:3])
        elif words[0][0] in "xXmMrRdD":
            nets.update(word for word in words[1:] if "=" not in word)
    return lines, start, end, nets, capacitors


def spice_cards(path, seen=None):
    # lines of a SPICE file and the files it includes, continuations joined, comments dropped
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise JunctionError(f"no schematic file {path}")
    cards = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise JunctionError(f"{path} starts with a continuation line")
            cards[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise JunctionError(f"{path}: cannot read {line!r}")
            cards += spice_cards(path.parent / words[1].strip("'\""), seen)
        else:
            cards.append(line)
    return cards


def read_schematic(path, cell):
    """nets and transistors of the cell flattened, named as the extraction names them (x1/n is x1_n)"""
    subcircuits, current = {}, None
    for card in spice_cards(path):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or current is not None:
                raise JunctionError(f"{path}: cannot read {card!r}")
            current = words[1]
            subcircuits[current] = {"ports": [word for word in words[2:] if "=" not in word], "cards": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subcircuits[current]["cards"].append(words)
    if cell not in subcircuits:
        raise JunctionError(f"{path} has no subcircuit {cell}")

    nets, transistors = set(subcircuits[cell]["ports"]), []

    def flatten(name, prefix, mapping, depth):
        if depth > 20:
            raise JunctionError(f"{path}: subcircuits nest too deep at {name}")
        for words in subcircuits[name]["cards"]:
            kind = words[0][0].lower()
            terminals = [word for word in words[1:] if "=" not in word]
            if kind == "x":
                if not terminals:
                    raise JunctionError(f"{path}: cannot read {' '.join(words)!r}")
                model, terminals = terminals[-1], terminals[:-1]
            elif kind == "m":
                if len(terminals) < 5:
                    raise JunctionError(f"{path}: cannot read {' '.join(words)!r}")
                model, terminals = terminals[4], terminals[:4]
            else:
                continue
            local = [mapping.get(net, prefix + net) for net in terminals]
            if model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(local):
                    raise JunctionError(f"{path}: {words[0]} gives {model} {len(local)} nets, not {len(ports)}")
                flatten(model, f"{prefix}{words[0]}_", dict(zip(ports, local)), depth + 1)
                continue
            nets.update(local)
            if "fet" in model and len(local) == 4:
                transistors.append({"owner": prefix[:-1], "terminals": local})

    flatten(cell, "", {net: net for net in subcircuits[cell]["ports"]}, 0)
    return nets, transistors


def merged_islands(netlist, junctions, nets, devices, schematic, grounds):
    """island nets of the report that the layout joins to vss

    Such an island is gone from the extraction. It is taken as joined to vss only when the
    schematic lacks it too and has exactly as many transistors of its instance with their body
    on vss as that instance has islands missing, and the extraction holds a transistor of the
    instance with its body on vss. Any other missing net fails.
    """
    schematic_nets, transistors = schematic
    missing = {}
    for junction in junctions:
        for role in ("anode", "cathode"):
            net = junction[role]
            if net in nets or net in grounds:
                continue
            if role == "cathode" or junction["kind"] != "pw2dn":
                raise JunctionError(f"{netlist} has no net {net}")
            if net in schematic_nets:
                raise JunctionError(f"{netlist} has no net {net}, which the schematic holds")
            owners = [transistor["owner"] for transistor in transistors
                      if transistor["owner"] and net.startswith(transistor["owner"] + "_")]
            if not owners:
                raise JunctionError(f"{netlist} has no net {net}, "
                                    f"and no instance of the schematic owns it")
            missing.setdefault(max(owners, key=len), []).append(net)

    for owner, islands in missing.items():
        grounded = [transistor for transistor in transistors
                    if transistor["owner"] == owner and transistor["terminals"][3] in grounds]
        if len(grounded) != len(islands):
            raise JunctionError(f"{netlist} has no net {', '.join(islands)}, {len(islands)} islands of "
                                f"{owner} against {len(grounded)} of its transistors with the body on vss "
                                f"in the schematic")
        if not any(gate.startswith(owner + "_") and body in grounds for _, gate, _, body in devices):
            raise JunctionError(f"{netlist} has no net {', '.join(islands)}, "
                                f"and no transistor of {owner} with its body on vss")
    return {net for islands in missing.values() for net in islands}


def merge_fingers(lines, start, end):
    # transistors with the same gate, body, model and length, and the same two other
    # terminals in either order, become one device of their summed width and fingers
    merged, order, kept = {}, [], []
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) < 6 or words[0][0] not in "xXmM" or "fet" not in words[5]:
            kept.append(lines[index])
            continue
        drain, gate, source, body, model = words[1:6]
        values = {}
        for word in words[6:]:
            if "=" not in word:
                raise JunctionError(f"cannot read the transistor line {lines[index]!r}")
            name, value = word.split("=", 1)
            values[name.lower()] = spice_number(value)
        if "w" not in values or "l" not in values:
            raise JunctionError(f"no w or l in {lines[index]!r}")
        key = (frozenset((drain, source)), gate, body, model, values["l"])
        if key not in merged:
            merged[key] = {"name": words[0], "terminals": (drain, gate, source, body, model),
                           "w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                           "l": values["l"]}
            order.append(key)
        device = merged[key]
        swapped = drain != device["terminals"][0]
        device["w"] += values["w"]
        device["nf"] += int(values.get("nf", 1))
        for first, second in (("ad", "as"), ("pd", "ps")):
            here, there = (second, first) if swapped else (first, second)
            device[first] += values.get(here, 0.0)
            device[second] += values.get(there, 0.0)

    devices = []
    for key in order:
        device = merged[key]
        devices.append(f"{device['name']} {' '.join(device['terminals'])} "
                       f"ad={device['ad']:.6g} pd={device['pd']:.6g} as={device['as']:.6g} "
                       f"ps={device['ps']:.6g} w={device['w']:.6g} l={device['l']:.6g} "
                       f"nf={device['nf']}")
    return lines[:start + 1] + devices + kept + lines[end:], start + 1 + len(devices) + len(kept)


def magic_capacitance(junction, capacitors, substrate):
    def same(net, name):
        return net == name or (name == "vss" and net in substrate)

    total = 0.0
    for first, second, value in capacitors:
        for one, other in ((first, second), (second, first)):
            if same(one, junction["anode"]) and same(other, junction["cathode"]):
                total += value
    return total


def kit_capacitance(junctions, pdk_root, corner):
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise JunctionError(f"no kit library at {library}")

    lines = ["kit junction capacitance", f".lib {library} {corner}"]
    for index, junction in enumerate(junctions):
        for step, bias in enumerate(BIASES):
            node = f"n{index}_{step}"
            lines.append(f"v{node} {node} 0 dc {bias} ac 1")
            lines.append(f"x{node} 0 {node} {MODELS[junction['kind']]} "
                         f"area={junction['area']:.6g} perim={junction['perim']:.6g}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {TEST_FREQ} {TEST_FREQ}"]
    for index in range(len(junctions)):
        for step in range(len(BIASES)):
            node = f"n{index}_{step}"
            lines.append(f"let c{node} = -imag(v{node}#branch)/(2*pi*{TEST_FREQ})")
            lines.append(f"print c{node}")
    lines += [".endc", ".end"]

    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "junctions.sp"
        deck.write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True)
    if result.returncode != 0:
        raise JunctionError(f"ngspice failed: {result.stderr.strip()[-400:]}")
    values = dict(re.findall(r"^(cn\d+_\d+)\s*=\s*(\S+)", result.stdout, re.M))
    capacitance = []
    for index in range(len(junctions)):
        row = []
        for step in range(len(BIASES)):
            key = f"cn{index}_{step}"
            if key not in values:
                raise JunctionError(f"ngspice printed no {key}")
            value = float(values[key])
            if not value > 0:
                raise JunctionError(f"{key} is not positive ({value})")
            row.append(value)
        capacitance.append(row)
    return capacitance


def scale(magic, kit):
    # one scale for both biases, centred so the two errors are equal and opposite;
    # where Magic's linear capacitance already exceeds the junction, nothing is added
    if magic > 2 * max(kit):
        raise JunctionError(f"Magic's {magic:.4g} F is more than twice the junction {kit}")
    return max(0.0, 1.0 - sum(magic / value for value in kit) / len(kit))


def build(netlist, report, cell, pdk_root, corner, substrate, model_names=MODELS, schematic=None):
    junctions = read_report(report)
    lines, start, end, nets, capacitors = read_netlist(netlist, cell)
    lines, end = merge_fingers(lines, start, end)
    missing = [net for junction in junctions for net in (junction["anode"], junction["cathode"])
               if net not in nets and not (net == "vss" and nets & substrate)]
    merged = set()
    if missing:
        if schematic is None:
            raise JunctionError(f"{netlist} has no net {missing[0]}")
        devices = [tuple(line.split()[1:5]) for line in lines[start + 1:end]
                   if len(line.split()) >= 6 and line[0] in "xXmM" and "fet" in line.split()[5]]
        merged = merged_islands(netlist, junctions, nets, devices, read_schematic(schematic, cell),
                                substrate)

    # an island joined to vss shares Magic's capacitance to its well with the well's own junction
    for junction in junctions:
        junction["island"] = junction["anode"]
        if junction["anode"] in merged:
            junction["anode"] = "vss"
    kit = kit_capacitance(junctions, pdk_root, corner)
    groups = {}
    for junction, kit_values in zip(junctions, kit):
        groups.setdefault((junction["anode"], junction["cathode"]), []).append((junction, kit_values))

    added = []
    summary = []
    for (anode, cathode), members in groups.items():
        magic = magic_capacitance(members[0][0], capacitors, substrate)
        kit_values = [sum(values[step] for _, values in members) for step in range(len(BIASES))]
        factor = scale(magic, kit_values)
        summary.append(([junction for junction, _ in members], magic, kit_values, factor))
        if factor == 0:
            continue
        for junction, _ in members:
            added.append(f"xjunction_{junction['island']}_{cathode} {anode} {cathode} "
                         f"{model_names[junction['kind']]} area={factor * junction['area']:.6g} "
                         f"perim={factor * junction['perim']:.6g}")

    header = [f"* written by scripts/core_junctions.py from {netlist} and {report}",
              "* parallel fingers merged"]
    merged_text = "\n".join(header + lines) + "\n"
    header[-1] += "; the kit's well junctions added before .ends, scaled against Magic's capacitance"
    text = "\n".join(header + lines[:end] + added + lines[end:]) + "\n"
    return merged_text, text, summary


def dotted(text, instances):
    # x1_n back to x1.n, so that a deck's probe v(xcore.x1.n) finds the net in a flat netlist
    pattern = re.compile(r"\b(%s)_(?=\w)" % "|".join(map(re.escape, instances)))
    return "\n".join(line if line.startswith("*") else pattern.sub(r"\1.", line)
                     for line in text.split("\n"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="core_junctions")
    parser.add_argument("netlist", help="Magic's extracted netlist")
    parser.add_argument("report", help="the layout script's report")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cell", default="switch_core")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--substrate", action="append", default=[],
                        help="another name of vss in the netlist (the substrate)")
    parser.add_argument("--merged-output",
                        help="also write the netlist with merged fingers and no junctions added")
    parser.add_argument("--probe-output",
                        help="also write the netlist with the instances' nets named x1.n")
    parser.add_argument("--models-output",
                        help="write the kit's junction models without their series resistance, "
                             "and use them in the netlists with junctions")
    parser.add_argument("--schematic",
                        help="the cell's schematic, which tells an island joined to vss from a net "
                             "that is missing for another reason")
    parser.add_argument("--instances", default="xtxser,xtxsh,xrxser,xrxsh",
                        help="the schematic's instances, for --probe-output")
    args = parser.parse_args(argv)
    try:
        models = junction_models(args.pdk_root) if args.models_output else None
        merged_text, text, summary = build(args.netlist, args.report, args.cell, args.pdk_root,
                                           args.corner, set(args.substrate) | {"vss"},
                                           LOCAL_MODELS if models else MODELS, args.schematic)
    except (JunctionError, OSError) as error:
        print(f"core_junctions: {error}", file=sys.stderr)
        return 1

    if models:
        Path(args.models_output).write_text(
            "* written by scripts/core_junctions.py from the kit's diode models\n" + models)
        # the netlist carries its own junction models, so it stands alone as a cell's netlist
        text = text.replace("\n.subckt", "\n" + models + "\n.subckt", 1)
    Path(args.output).write_text(text)
    if args.merged_output:
        Path(args.merged_output).write_text(merged_text)
    if args.probe_output:
        Path(args.probe_output).write_text(dotted(text, args.instances.split(",")))
    for members, *_ in summary:
        for junction in members:
            if junction["island"] != junction["anode"]:
                print(f"{junction['kind']} {junction['island']} {junction['cathode']}: the layout joins "
                      f"{junction['island']} to vss, so this junction sits between vss and {junction['cathode']}")
    for members, magic, kit_values, factor in summary:
        errors = " ".join(f"{100 * ((factor * value + magic) / value - 1):+.1f}%"
                          for value in kit_values)
        kit_text = " ".join(f"{value * 1e15:.2f}" for value in kit_values)
        names = " and ".join(f"{junction['kind']} {junction['island']}" for junction in members)
        print(f"{names} {members[0]['cathode']}: "
              f"magic {magic * 1e15:.2f} fF, kit {kit_text} fF at {BIASES} V, "
              f"scale {factor:.4f}, error {errors}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
