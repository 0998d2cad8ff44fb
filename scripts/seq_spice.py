#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

PORTS = ["clk", "rst_n", "tx_en", "tx_series_on", "tx_shunt_on", "rx_series_on", "rx_shunt_on"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def read_kit_pins(path, cells):
    # header pin order, with continuation lines
    pins = {}
    current = None
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1] if words[1] in cells else None
                if current:
                    pins[current] = [word for word in words[2:] if "=" not in word]
            elif words[0].startswith("+"):
                if current:
                    pins[current] += [word for word in line.lstrip()[1:].split() if "=" not in word]
            else:
                current = None
    missing = sorted(set(cells) - set(pins))
    if missing:
        raise NetlistError(f"no subcircuit for {', '.join(missing)} in {path}")
    return pins


def bit_namer(module):
    ports = module["ports"]
    if list(ports) != PORTS:
        raise NetlistError(f"ports are {' '.join(ports)}, expected {' '.join(PORTS)}")

    # every name of each bit, ranked port, public, then Yosys' own
    candidates = {}
    for port in PORTS:
        bits = ports[port]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {port} is {len(bits)} bits wide")
        candidates.setdefault(bits[0], []).append((0, port))
    for name, net in module["netnames"].items():
        if name in ports:
            continue
        bits = net["bits"]
        rank = 2 if net.get("hide_name") else 1
        for position, bit in enumerate(bits):
            index = net.get("offset", 0) + (len(bits) - 1 - position if net.get("upto") else position)
            text = name if len(bits) == 1 and "offset" not in net else f"{name}_{index}"
            candidates.setdefault(bit, []).append((rank, text))

    used = {name.lower() for name in PORTS + ["vdd", "vss"]}
    names = {}

    def name_of(bit):
        if isinstance(bit, str):
            raise NetlistError(f"constant {bit} left in the netlist, where hilomap should have placed conb_1")
        if bit in names:
            return names[bit]
        if bit not in candidates:
            raise NetlistError(f"bit {bit} has no name")
        ranked = sorted(candidates[bit])
        if len(ranked) > 1 and ranked[1][0] == 0:
            raise NetlistError(f"ports {ranked[0][1]} and {ranked[1][1]} are shorted")
        rank, text = ranked[0]
        if rank:
            text = re.sub(r"[^A-Za-z0-9_]", "_", text)
            if text.lower() in used:
                raise NetlistError(f"bit {bit} maps onto node {text}, which is taken")
            used.add(text.lower())
        names[bit] = text
        return text

    for port in PORTS:
        name_of(ports[port]["bits"][0])
    return name_of


def build_deck(netlist_path, kit_path):
    with open(netlist_path) as netlist:
        try:
            modules = json.load(netlist)["modules"]
        except json.JSONDecodeError as error:
            raise NetlistError(f"{netlist_path} is not valid JSON ({error})")
    if "seq" not in modules:
        raise NetlistError(f"no module seq in {netlist_path}")
    module = modules["seq"]
    instances = module["cells"]
    if not instances:
        raise NetlistError("no cell instances")
    kit_pins = read_kit_pins(kit_path, {cell["type"] for cell in instances.values()})
    name_of = bit_namer(module)

    lines = []
    taken = set()
    for instance, cell in instances.items():
        kind, connections = cell["type"], cell["connections"]
        directions = cell.get("port_directions", {})

        # flops are named after their output, so benches can set a register by .ic
        if "CLK" in connections and connections.get("Q"):
            label = "Xreg_" + name_of(connections["Q"][0])
        else:
            label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if label.lower() in taken:
            raise NetlistError(f"instance {instance} maps onto {label}, which is taken")
        taken.add(label.lower())

        extra = sorted(set(connections) - set(kit_pins[kind]))
        if extra:
            raise NetlistError(f"{instance}: pins {', '.join(extra)} not on {kind}")
        nodes = []
        for pin in kit_pins[kind]:
            bits = connections.get(pin, [])
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif len(bits) == 1:
                try:
                    nodes.append(name_of(bits[0]))
                except NetlistError as error:
                    raise NetlistError(f"{instance}: pin {pin}: {error}")
            elif bits:
                raise NetlistError(f"{instance}: pin {pin} of {kind} is {len(bits)} bits wide")
            elif directions.get(pin) == "output":
                nodes.append(f"{label}_{pin}_open")
            else:
                raise NetlistError(f"{instance}: input {pin} of {kind} is not connected")
        lines.append(" ".join([label] + nodes + [kind]))

    script = os.path.relpath(os.path.abspath(__file__), os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    header = f"* generated by {script} from {netlist_path}, do not edit"
    deck = [header, ".subckt seq " + " ".join(PORTS + ["vdd", "vss"])] + lines + [".ends"]
    return "\n".join(deck) + "\n", len(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the synthesised sequencer as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist of seq")
    parser.add_argument("--kit", required=True, help="sky130_fd_sc_hd.spice")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    try:
        deck, count = build_deck(args.netlist, args.kit)
    except (NetlistError, OSError, ValueError) as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, AttributeError, IndexError) as error:
        print(f"seq_spice: malformed netlist {args.netlist} ({type(error).__name__} {error})", file=sys.stderr)
        return 1

    partial = args.output + ".partial"
    with open(partial, "w") as output:
        output.write(deck)
    os.replace(partial, args.output)
    print(f"seq: {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
