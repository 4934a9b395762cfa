#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of the kit's standard cells."""
import argparse
import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


def cell_pins(stdcell_spice):
    pins = {}
    with open(stdcell_spice) as f:
        for line in f:
            if line.lower().startswith(".subckt"):
                words = line.split()
                pins[words[1]] = words[2:]
    return pins


def port_nets(ports, order):
    names = {}
    for name, port in ports.items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}{index}"
    missing = [p for p in order if p not in names.values() and p not in SUPPLIES]
    if missing:
        sys.exit(f"ports missing from the netlist: {' '.join(missing)}")
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("stdcells", help="the kit's standard-cell SPICE netlist, for pin order")
    parser.add_argument("output")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--name", required=True, help="subcircuit name")
    parser.add_argument("--ports", required=True, help="subcircuit port order, space separated")
    args = parser.parse_args()

    with open(args.netlist) as f:
        module = json.load(f)["modules"][args.top]
    pins = cell_pins(args.stdcells)
    order = args.ports.split()

    names = port_nets(module["ports"], order)
    for name, net in sorted(module["netnames"].items()):
        if net["hide_name"]:
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(net["bits"]) > 1 else ""
                names[bit] = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name) + suffix

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit} left in the netlist, tie cells expected")
        return names.get(bit, f"n{bit}")

    lines = [f".subckt {args.name} {' '.join(order)}"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"cell {name} of type {kind} is not in {args.stdcells}")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            elif cell.get("port_directions", {}).get(pin, "output") == "output":
                nodes.append(f"nc{index}_{pin}")
            else:
                sys.exit(f"input {pin} of {name} ({kind}) is not connected")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {args.name}")

    with open(args.output, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
