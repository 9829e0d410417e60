#!/usr/bin/env python3
"""Yosys JSON netlist to a SPICE subcircuit on the kit's cells."""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def cell_pins(spice_text):
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    text = re.sub(r"\n\+", " ", spice_text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError("no .subckt found in the cell library")
    return pins


def expand_ports(module, order):
    """Port bits in the requested order, buses from the top bit down."""
    ports = module.get("ports")
    if not ports:
        raise NetlistError("module has no ports")

    # Join ports that splitnets cut into single bits
    buses = {}
    for name, port in ports.items():
        match = re.fullmatch(r"(.+)\[(\d+)\]", name)
        if match:
            buses.setdefault(match.group(1), {})[int(match.group(2))] = port["bits"][0]
        else:
            offset = port.get("offset", 0)
            buses.setdefault(name, {}).update(
                {offset + index: bit for index, bit in enumerate(port["bits"])})

    if sorted(order) != sorted(buses):
        missing = sorted(set(buses) - set(order))
        extra = sorted(set(order) - set(buses))
        raise NetlistError(f"port order does not match the module: missing {missing}, unknown {extra}")
    names, bits = [], []
    for name in order:
        port_bits = buses[name]
        if name in ports and len(ports[name]["bits"]) == 1:
            names.append(name)
            bits.append(port_bits[0])
        else:
            for index in sorted(port_bits, reverse=True):
                names.append(f"{name}{index}")
                bits.append(port_bits[index])
    return names, bits


def convert(netlist, top, order, pins, subckt):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]
    names, bits = expand_ports(module, order)

    # Name port nets
    net_name = {}
    for name, bit in zip(names, bits):
        if isinstance(bit, str):
            raise NetlistError(f"port {name} is tied to constant {bit}")
        if bit in net_name:
            raise NetlistError(f"ports {net_name[bit]} and {name} share one net")
        net_name[bit] = name

    def direction(kind, pin):
        ports = modules.get(kind, {}).get("ports", {})
        return ports.get(pin, {}).get("direction")

    def net(bit):
        if isinstance(bit, str):
            raise NetlistError(f"constant {bit} left in the netlist")
        return net_name.setdefault(bit, f"n{bit}")

    # Instantiate cells
    # An output pin left open, such as the spare side of a tie cell, gets its own net.
    lines = []
    unused = 0
    for instance, cell in sorted(module.get("cells", {}).items()):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"cell {kind} not in the cell library")
        connections = cell["connections"]
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                if len(connections[pin]) != 1:
                    raise NetlistError(f"{instance}.{pin} is not one bit wide")
                nodes.append(net(connections[pin][0]))
            elif direction(kind, pin) == "output":
                unused += 1
                nodes.append(f"unused{unused}")
            else:
                raise NetlistError(f"{instance} leaves pin {pin} of {kind} open")
        lines.append(f"X{len(lines) + 1} " + " ".join(nodes) + f" {kind}")
    if not lines:
        raise NetlistError(f"module {top} has no cells")

    header = ["VDD", "VSS"] + names
    wrapped, current = [], f".subckt {subckt}"
    for word in header:
        if len(current) + len(word) + 1 > 100:
            wrapped.append(current)
            current = "+"
        current += " " + word
    wrapped.append(current)
    return "\n".join(wrapped + lines + [f".ends {subckt}"]) + "\n", len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("library", help="kit SPICE library with the cells' .subckt lines")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--order", required=True, help="port names in subcircuit order")
    args = parser.parse_args(argv)

    try:
        with open(args.json) as handle:
            netlist = json.load(handle)
        with open(args.library) as handle:
            pins = cell_pins(handle.read())
        text, count = convert(netlist, args.top, args.order.split(), pins, args.subckt)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"gl_spice: {error}", file=sys.stderr)
        return 1

    # Write the subcircuit
    with open(args.output, "w") as handle:
        handle.write(f"* {args.top} gate-level netlist on sky130_fd_sc_hd\n")
        handle.write(text)
    print(f"gl_spice: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
