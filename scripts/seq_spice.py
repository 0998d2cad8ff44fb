#!/usr/bin/env python3
import argparse
import os
import re
import sys

PORTS = ["clk", "rst_n", "tx_en", "tx_series_on", "tx_shunt_on", "rx_series_on", "rx_shunt_on"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}.,;:=]")


class NetlistError(Exception):
    pass


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise NetlistError(f"unparsed text {gap.strip()[:40]!r}")
        tokens.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unparsed text {text[position:].strip()[:40]!r}")
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            raise NetlistError("netlist ends early")
        return self.tokens[self.index]

    def take(self, expected=None):
        token = self.peek()
        if expected is not None and token != expected:
            raise NetlistError(f"expected {expected!r}, found {token!r}")
        self.index += 1
        return token

    def name(self):
        token = self.take()
        if not re.match(r"\\|[A-Za-z_]", token):
            raise NetlistError(f"expected a name, found {token!r}")
        return token[1:] if token.startswith("\\") else token

    def net(self):
        # one bit, written as name or name[index]
        if re.match(r"\d+'", self.peek()):
            raise NetlistError(f"constant {self.peek()} left in the netlist")
        if self.peek() == "{":
            raise NetlistError("concatenation in the netlist")
        name = self.name()
        if self.peek() == "[":
            self.take("[")
            bit = self.take()
            if not bit.isdigit():
                raise NetlistError(f"bad bit index {bit!r}")
            self.take("]")
            return (name, int(bit))
        return (name, None)


def parse_netlist(text):
    reader = Reader(tokenize(text))
    reader.take("module")
    module = reader.name()
    if module != "seq":
        raise NetlistError(f"module is {module!r}, not seq")

    ports = []
    reader.take("(")
    while reader.peek() != ")":
        ports.append(reader.name())
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    widths = {}
    instances = []
    assigns = []
    while reader.peek() != "endmodule":
        keyword = reader.peek()
        if keyword in ("input", "output", "inout", "wire"):
            reader.take()
            width = None
            if reader.peek() == "[":
                reader.take("[")
                msb = int(reader.take())
                reader.take(":")
                lsb = int(reader.take())
                reader.take("]")
                width = (msb, lsb)
            name = reader.name()
            reader.take(";")
            widths[name] = width
        elif keyword == "assign":
            reader.take()
            left = reader.net()
            reader.take("=")
            right = reader.net()
            reader.take(";")
            assigns.append((left, right))
        else:
            cell = reader.name()
            instance = reader.name()
            pins = {}
            reader.take("(")
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                pins[pin] = None if reader.peek() == ")" else reader.net()
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append((cell, instance, pins))
    reader.take("endmodule")
    if reader.index != len(reader.tokens):
        raise NetlistError("text after endmodule")
    return ports, widths, instances, assigns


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
            elif line.lstrip().startswith("+"):
                if current:
                    pins[current] += [word for word in line.lstrip()[1:].split() if "=" not in word]
            else:
                current = None
    missing = sorted(set(cells) - set(pins))
    if missing:
        raise NetlistError(f"no subcircuit for {', '.join(missing)} in {path}")
    return pins


def read_output_pins(path, cells):
    with open(path) as liberty:
        text = liberty.read()
    outputs = {}
    starts = [(match.start(), match.group(1)) for match in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)', text)]
    for number, (start, cell) in enumerate(starts):
        if cell not in cells:
            continue
        end = starts[number + 1][0] if number + 1 < len(starts) else len(text)
        body = text[start:end]
        pin_starts = [(match.start(), match.group(1)) for match in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)', body)]
        outputs[cell] = set()
        for index, (pin_start, pin) in enumerate(pin_starts):
            pin_end = pin_starts[index + 1][0] if index + 1 < len(pin_starts) else len(body)
            direction = re.search(r'\bdirection\s*:\s*"?(\w+)"?', body[pin_start:pin_end])
            if direction and direction.group(1) == "output":
                outputs[cell].add(pin)
    missing = sorted(set(cells) - set(outputs))
    if missing:
        raise NetlistError(f"no cell {', '.join(missing)} in {path}")
    return outputs


def spice_names(ports, widths, assigns):
    for port in PORTS:
        if widths.get(port) is not None:
            raise NetlistError(f"port {port} is a vector")

    # assign aliases, with the port name kept when there is one
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in assigns:
        left_root, right_root = root(left), root(right)
        if left_root == right_root:
            continue
        left_port = left_root[0] in PORTS
        right_port = right_root[0] in PORTS
        if left_port and right_port:
            raise NetlistError(f"ports {left_root[0]} and {right_root[0]} are shorted by an assign")
        if left_port:
            parent[right_root] = left_root
        else:
            parent[left_root] = right_root

    used = {name.lower(): name for name in PORTS + ["vdd", "vss"]}
    names = {}

    def name_of(net):
        net = root(net)
        if net in names:
            return names[net]
        base, bit = net
        if base in PORTS and bit is None:
            names[net] = base
            return base
        if base not in widths:
            raise NetlistError(f"undeclared net {base}")
        text = base if bit is None else f"{base}_{bit}"
        text = re.sub(r"[^A-Za-z0-9_]", "_", text)
        if text.lower() in used:
            raise NetlistError(f"net {base} maps onto node {text}, which is taken")
        used[text.lower()] = text
        names[net] = text
        return text

    return name_of


def build_deck(netlist_path, kit_path, liberty_path):
    with open(netlist_path) as netlist:
        ports, widths, instances, assigns = parse_netlist(netlist.read())
    if ports != PORTS:
        raise NetlistError(f"ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
    if not instances:
        raise NetlistError("no cell instances")

    cells = sorted({cell for cell, _, _ in instances})
    foreign = [cell for cell in cells if not cell.startswith("sky130_fd_sc_hd__")]
    if foreign:
        raise NetlistError(f"cells outside sky130_fd_sc_hd: {', '.join(foreign)}")
    kit_pins = read_kit_pins(kit_path, cells)
    output_pins = read_output_pins(liberty_path, cells)
    name_of = spice_names(ports, widths, assigns)

    lines = []
    taken = set()
    for cell, instance, pins in instances:
        # flops are named after their output, so benches can set a register by .ic
        if "CLK" in pins and pins.get("Q") is not None:
            label = "Xreg_" + name_of(pins["Q"])
        else:
            label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if label.lower() in taken:
            raise NetlistError(f"instance {instance} maps onto {label}, which is taken")
        taken.add(label.lower())

        extra = sorted(set(pins) - set(kit_pins[cell]))
        if extra:
            raise NetlistError(f"{instance}: pins {', '.join(extra)} not on {cell}")
        nodes = []
        for pin in kit_pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                nodes.append(name_of(pins[pin]))
            elif pin in output_pins[cell]:
                nodes.append(f"{label}_{pin}_open")
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        lines.append(" ".join([label] + nodes + [cell]))

    script = os.path.relpath(os.path.abspath(__file__), os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    header = f"* generated by {script} from {netlist_path}, do not edit"
    deck = [header, ".subckt seq " + " ".join(PORTS + ["vdd", "vss"])] + lines + [".ends"]
    return "\n".join(deck) + "\n", len(instances)


def main():
    parser = argparse.ArgumentParser(description="Write the synthesised sequencer as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys netlist of seq")
    parser.add_argument("--kit", required=True, help="sky130_fd_sc_hd.spice")
    parser.add_argument("--liberty", required=True, help="Liberty file used in synthesis")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    try:
        deck, count = build_deck(args.netlist, args.kit, args.liberty)
    except (NetlistError, OSError, ValueError) as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1

    partial = args.output + ".partial"
    with open(partial, "w") as output:
        output.write(deck)
    os.replace(partial, args.output)
    print(f"seq: {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
