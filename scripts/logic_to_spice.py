#!/usr/bin/env python3
import argparse
import os
import re
import sys

PORTS = (
    ["CLK", "RST_N", "DONE", "RING_RST", "PH0", "PH3"]
    + [f"Q{k}" for k in range(6)]
    + ["SIGN", "TEST_Q"]
    + [f"DOUT{k}" for k in range(10)]
)
SUPPLIES = ("VDD", "VSS")
# a plain or escaped name, with an optional bit select
NET = r"(?:\\\S+\s*|\w+)(?:\s*\[\d+\])?"
OUTPUT_PINS = ("Q", "Q_N", "X", "Y", "Z", "L_HI", "L_LO", "GCLK")


class NetlistError(Exception):
    pass


def kit_cells(path):
    cells = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                cells[fields[1]] = fields[2:]
    if not cells:
        raise NetlistError(f"no .subckt lines in {path}")
    return cells


def node_name(net):
    net = net.strip()
    if net.startswith("\\"):
        net = re.sub(r"\s+", "", net[1:])
    if re.fullmatch(r"\d+'[bh][01xz]+", net):
        raise NetlistError(f"constant {net} left in the netlist; tie cells expected")
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if bit and bit.group(1) in ("Q", "DOUT"):
        return bit.group(1) + bit.group(2)
    name = re.sub(r"[^A-Za-z0-9_]+", "_", net).strip("_")
    if not name:
        raise NetlistError(f"net {net!r} has no usable name")
    if name in PORTS or name in SUPPLIES:
        return name
    return "n_" + name


def instance_name(name):
    name = re.sub(r"[^A-Za-z0-9_]+", "_", name.strip().lstrip("\\")).strip("_")
    if not name:
        raise NetlistError("instance without a usable name")
    return name


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def parse(text):
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\w+)", text)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")

    ports = set()
    for direction, msb, lsb, name in re.findall(
        r"\b(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\\\S+|\w+)\s*;", text
    ):
        if msb:
            low, high = sorted((int(msb), int(lsb)))
            ports.update(node_name(f"{name}[{bit}]") for bit in range(low, high + 1))
        else:
            ports.add(node_name(name))

    # union of nets joined by assign
    alias = {}

    def find(net):
        while alias.get(net, net) != net:
            net = alias[net]
        return net

    for left, right in re.findall(rf"\bassign\s+({NET})\s*=\s*({NET}|\d+'[bh][01xz]+)\s*;", text):
        a, b = find(node_name(left)), find(node_name(right))
        if a != b:
            # keep a port name as the net's name
            if a in ports:
                alias[b] = a
            else:
                alias[a] = b

    instances = []
    for cell, name, body in re.findall(r"\b(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", text, flags=re.S):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body):
            if net:
                pins[pin] = find(node_name(net))
        instances.append((cell, instance_name(name), pins))
    if not instances:
        raise NetlistError("no sg13g2 cell instances found")
    return ports, instances, find


def write_spice(ports, instances, find, cells, source):
    missing = set(PORTS) - ports
    extra = ports - set(PORTS)
    if missing or extra:
        raise NetlistError(f"ports differ from adc_logic: missing {sorted(missing)}, extra {sorted(extra)}")

    header = " ".join(SUPPLIES + tuple(PORTS))
    lines = [
        f"* generated from {source} by scripts/logic_to_spice.py",
        f".subckt adc_logic_gates {header}",
    ]
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE library")
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in pins:
                nodes.append(pins[pin])
            elif pin in OUTPUT_PINS:
                nodes.append(f"n_open_{name}_{pin}")
            else:
                raise NetlistError(f"input {pin} of {cell} {name} is not connected")
        unknown = set(pins) - set(cells[cell])
        if unknown:
            raise NetlistError(f"{cell} {name} has pins {sorted(unknown)} that the kit cell lacks")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")

    # ports driven through an assign from an internal net
    for port in PORTS:
        if find(port) != port:
            raise NetlistError(f"port {port} is an alias of {find(port)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="gate netlist of adc_logic to a SPICE subcircuit of sg13g2 cells")
    parser.add_argument("netlist", help="Verilog written by yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", help="kit SPICE library (default from PDK_ROOT)")
    args = parser.parse_args()

    library = args.cells
    if library is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("PDK_ROOT is not set and --cells was not given")
        library = os.path.join(
            os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"
        )

    try:
        cells = kit_cells(library)
        with open(args.netlist) as handle:
            ports, instances, find = parse(handle.read())
        text = write_spice(ports, instances, find, cells, args.netlist)
    except (OSError, NetlistError) as error:
        sys.exit(f"logic_to_spice: {error}")

    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"cells = {len(instances)}")


if __name__ == "__main__":
    main()
