#!/usr/bin/env python3
"""Write a Yosys JSON netlist as an ngspice subcircuit of SG13G2 stdcells."""

import argparse
import json
import re


def read_cell_pins(spice_path):
    pins = {}
    with open(spice_path) as library:
        for line in library:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        raise SystemExit(f"no .subckt lines in {spice_path}")
    return pins


def clean(name):
    name = name.lstrip("\\$")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def unique(name, used):
    candidate = name
    index = 1
    while candidate.lower() in used:
        candidate = f"{name}_{index}"
        index += 1
    used.add(candidate.lower())
    return candidate


def instance_label(instance, cell, names, public):
    if not instance.startswith("$"):
        return clean(instance)

    # generated cells are named after the net they drive, a named net if any
    outputs = []
    for pin, direction in sorted(cell.get("port_directions", {}).items()):
        bits = cell["connections"].get(pin, [])
        if direction == "output" and bits and bits[0] in names:
            outputs.append(bits[0])
    outputs.sort(key=lambda bit: bit not in public)
    if outputs:
        return f"{names[outputs[0]]}_{cell['type'].removeprefix('sg13g2_')}"
    return clean(instance)


def net_names(module, ports, supplies):
    used = {name.lower() for name in supplies}
    names = {}

    # ports keep their own names
    for port in ports:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            raise SystemExit(f"port {port} is a bus, expected single bits")
        bit = bits[0]
        if bit in names:
            raise SystemExit(f"ports {names[bit]} and {port} are one net")
        names[bit] = unique(port, used)

    # then public wires, shortest name first
    candidates = []
    for wire, info in module["netnames"].items():
        hidden = info.get("hide_name", 0)
        for offset, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                continue
            if hidden:
                label = f"net{bit}"
            else:
                label = wire if len(info["bits"]) == 1 else f"{wire}[{offset}]"
            candidates.append((hidden, len(label), label, bit))
    public = set(names)
    for hidden, _, label, bit in sorted(candidates):
        if bit not in names:
            names[bit] = unique(clean(label), used)
            if not hidden:
                public.add(bit)
    return names, used, public


def convert(netlist, cell_pins, top, vdd, vss, order=None):
    module = netlist["modules"][top]
    ports = list(module["ports"])

    # Yosys sorts ports its own way, so the caller gives the order
    if order:
        if sorted(order) != sorted(ports):
            raise SystemExit(f"ports are {ports}, expected {order}")
        ports = order
    names, used, public = net_names(module, ports, (vdd, vss))
    instance_names = set()
    lines = [f".subckt {top} {' '.join(ports)} {vdd} {vss}"]

    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_pins:
            raise SystemExit(f"{instance}: {kind} is not a kit cell")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        label = unique(instance_label(instance, cell, names, public), instance_names)
        nodes = []
        for pin in cell_pins[kind]:
            if pin == "VDD":
                nodes.append(vdd)
                continue
            if pin == "VSS":
                nodes.append(vss)
                continue
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise SystemExit(f"{instance}.{pin} is wider than one bit")
            if not bits or bits[0] == "x":
                if directions.get(pin) != "output":
                    raise SystemExit(f"{instance}.{pin} is an input left open")
                nodes.append(unique(f"open_{label}_{pin}", used))
                continue
            bit = bits[0]
            if isinstance(bit, str):
                raise SystemExit(f"{instance}.{pin} is tied to constant {bit}, use tie cells")
            nodes.append(names[bit])
        extra = set(connections) - set(cell_pins[kind])
        if extra:
            raise SystemExit(f"{instance}: pins {sorted(extra)} are not on {kind}")
        lines.append(f"X{label} {' '.join(nodes)} {kind}")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--cells", required=True, help="kit stdcell SPICE library")
    parser.add_argument("--top", default="pixel_logic")
    parser.add_argument("--vdd", default="vddd")
    parser.add_argument("--vss", default="vss")
    parser.add_argument("--ports", help="port order, space separated")
    args = parser.parse_args()

    with open(args.json) as source:
        netlist = json.load(source)
    order = args.ports.split() if args.ports else None
    text = convert(netlist, read_cell_pins(args.cells), args.top, args.vdd, args.vss, order)

    with open(args.spice, "w") as output:
        output.write(f"* {args.top}, generated by yosys_to_spice.py from {args.json}\n")
        output.write(text)


if __name__ == "__main__":
    main()
