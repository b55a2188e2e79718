#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
CELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}
TIE_CELLS = {"1": ("sg13g2_tiehi", "L_HI"), "0": ("sg13g2_tielo", "L_LO")}
RESERVED = {"vddd", "vss", "0", "gnd"}


class NetlistError(Exception):
    pass


def default_cell_spice():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / KIT / CELL_SPICE


# KIT PIN ORDER
def read_subckt_pins(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell netlist {path}: {error}")

    # Join continuation lines before looking for .subckt cards.
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    pins = {}
    for card in cards:
        words = card.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


# YOSYS JSON
def read_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no modules")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module {top}")
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no {key}")
    return module


def node_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "net"


class Namer:
    def __init__(self, module):
        self.names = {}
        self.taken = set()
        self.ports = []

        for port, info in module["ports"].items():
            bits = info.get("bits")
            if not isinstance(bits, list) or not bits:
                raise NetlistError(f"port {port} has no bits")
            for index, bit in enumerate(bits):
                name = node_name(port if len(bits) == 1 else f"{port}_{index}")
                if name.lower() in self.taken or name.lower() in RESERVED:
                    raise NetlistError(f"port {port} clashes with another port or a supply")
                key = (port, index) if isinstance(bit, str) else bit
                if key in self.names:
                    raise NetlistError(f"ports {self.names[key]} and {name} share one net, "
                                       "so the subckt would need a buffer")
                self.claim(key, name)
                self.ports.append(name)

        # Prefer the RTL names of internal nets over numbered ones.
        for net, info in module.get("netnames", {}).items():
            if info.get("hide_name", 0):
                continue
            bits = info.get("bits", [])
            for index, bit in enumerate(bits):
                if isinstance(bit, int) and bit not in self.names:
                    suffix = f"_{index}" if len(bits) > 1 else ""
                    self.claim(bit, node_name(net + suffix))

    def claim(self, key, name):
        base, count = name, 1
        while name.lower() in self.taken or name.lower() in RESERVED:
            count += 1
            name = f"{base}_{count}"
        self.taken.add(name.lower())
        self.names[key] = name
        return name

    def net(self, bit):
        if bit not in self.names:
            self.claim(bit, f"n{bit}")
        return self.names[bit]


# NETLIST
def build_netlist(module, top, pins, source):
    namer = Namer(module)
    instances = []
    tie_nets = {}

    def constant_net(value):
        if value not in TIE_CELLS:
            raise NetlistError(f"undriven or unknown constant '{value}' in the netlist")
        if value not in tie_nets:
            tie_nets[value] = namer.claim(f"tie{value}", f"tie_{'hi' if value == '1' else 'lo'}")
        return tie_nets[value]

    for cell_name, cell in module["cells"].items():
        if not isinstance(cell, dict):
            raise NetlistError(f"cell {cell_name} is not an object")
        cell_type = cell.get("type")
        if cell_type not in pins:
            raise NetlistError(f"cell {cell_name} has type {cell_type}, "
                               "which is not in the kit's cell netlist")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell_name} has no connections")

        signal_pins = [pin for pin in pins[cell_type] if pin not in SUPPLIES]
        extra = sorted(set(connections) - set(signal_pins))
        if extra:
            raise NetlistError(f"cell {cell_name} ({cell_type}) has pins {extra} "
                               "that the kit's .subckt does not list")

        nodes = []
        for pin in pins[cell_type]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None or bits == []:
                raise NetlistError(f"cell {cell_name} ({cell_type}) misses pin {pin}")
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} is not one bit")
            bit = bits[0]
            nodes.append(constant_net(bit) if isinstance(bit, str) else namer.net(bit))
        instances.append((cell_type, nodes))

    def tie(value, net):
        cell_type, pin = TIE_CELLS[value]
        if cell_type not in pins:
            raise NetlistError(f"tie cell {cell_type} is not in the kit's cell netlist")
        instances.append((cell_type, [net if p == pin else SUPPLIES[p] for p in pins[cell_type]]))

    # Output ports tied to a constant get their own tie cell.
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                if info.get("direction") != "output" or bit not in TIE_CELLS:
                    raise NetlistError(f"port {port} is tied to '{bit}'")
                tie(bit, namer.names[(port, index)])

    for value, net in tie_nets.items():
        tie(value, net)

    script = Path(__file__).name
    lines = [f"* Generated by scripts/{script} from {Path(source).name}, do not edit",
             f".subckt {top} {' '.join(namer.ports)} {' '.join(SUPPLIES.values())}"]
    width = len(str(len(instances)))
    for number, (cell_type, nodes) in enumerate(instances, 1):
        lines.append(f"X{number:0{width}d} {' '.join(nodes)} {cell_type}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a Yosys JSON netlist of sg13g2_stdcell cells as a SPICE subckt.")
    parser.add_argument("json", help="netlist from Yosys write_json")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="wake_seq", help="module to write")
    parser.add_argument("--cells", default=None,
                        help="kit cell netlist with the .subckt pin order "
                             "(default: $PDK_ROOT/ihp-sg13g2/.../sg13g2_stdcell.spice)")
    args = parser.parse_args(argv)

    try:
        pins = read_subckt_pins(args.cells or default_cell_spice())
        module = read_module(args.json, args.top)
        text = build_netlist(module, args.top, pins, args.json)
    except NetlistError as error:
        print(f"wake_seq_netlist: error: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file so that a failed run leaves no netlist.
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
