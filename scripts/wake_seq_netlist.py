#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

from liberty import Library, LibertyError

KIT = "ihp-sg13g2"
CELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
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
def resolve(module, pins):
    """Ports and instances, each instance as its cell type and (pin, node) pairs in the kit's order."""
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
                nodes.append((pin, SUPPLIES[pin]))
                continue
            bits = connections.get(pin)
            if bits is None or bits == []:
                raise NetlistError(f"cell {cell_name} ({cell_type}) misses pin {pin}")
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} is not one bit")
            bit = bits[0]
            nodes.append((pin, constant_net(bit) if isinstance(bit, str) else namer.net(bit)))
        instances.append((cell_type, nodes))

    def tie(value, net):
        cell_type, pin = TIE_CELLS[value]
        if cell_type not in pins:
            raise NetlistError(f"tie cell {cell_type} is not in the kit's cell netlist")
        instances.append((cell_type, [(p, net if p == pin else SUPPLIES[p]) for p in pins[cell_type]]))

    # Output ports tied to a constant get their own tie cell.
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                if info.get("direction") != "output" or bit not in TIE_CELLS:
                    raise NetlistError(f"port {port} is tied to '{bit}'")
                tie(bit, namer.names[(port, index)])

    for value, net in tie_nets.items():
        tie(value, net)

    directions = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            key = (port, index) if isinstance(bit, str) else bit
            directions[namer.names[key]] = info.get("direction")
    return namer.ports, directions, instances


def header(source):
    return f"* Generated by scripts/{Path(__file__).name} from {Path(source).name}, do not edit"


def build_netlist(module, top, pins, source):
    ports, _, instances = resolve(module, pins)
    lines = [header(source), f".subckt {top} {' '.join(ports)} {' '.join(SUPPLIES.values())}"]
    width = len(str(len(instances)))
    for number, (cell_type, nodes) in enumerate(instances, 1):
        lines.append(f"X{number:0{width}d} {' '.join(node for _, node in nodes)} {cell_type}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


# MIXED NETLIST
VERILOG_WORDS = {"always", "and", "assign", "begin", "buf", "case", "default", "else", "end", "for",
                 "if", "initial", "inout", "input", "module", "nand", "nor", "not", "or", "output",
                 "reg", "specify", "supply0", "supply1", "wire", "xnor", "xor"}


class Split:
    """Cells kept as transistors, cells run in Icarus, and the nets that cross between them."""

    def __init__(self, ports, directions, instances, library, analog_nets, probes):
        self.ports, self.instances, self.library = ports, instances, library
        unknown = sorted(set(analog_nets) - set(ports))
        if unknown:
            raise NetlistError(f"analog nets {unknown} are not ports of the sequencer")
        try:
            self.pins = [[(pin, node, library.direction(cell_type, pin)) for pin, node in nodes if pin not in SUPPLIES]
                         for cell_type, nodes in instances]
        except LibertyError as error:
            raise NetlistError(str(error)) from None

        # A cell with a pin on an analog net stays a transistor. A tie cell
        # goes to the event side only if every load of its net is there,
        # because a tie has no edge to leave the event side with.
        self.kept = [any(node in analog_nets for _, node, _ in pins) for pins in self.pins]
        for index, pins in enumerate(self.pins):
            if not self.kept[index] and all(direction == "output" for _, _, direction in pins):
                loads = [other for other, pins_of in enumerate(self.pins) if other != index
                         and any(node == pins[0][1] and direction == "input" for _, node, direction in pins_of)]
                outside = directions.get(pins[0][1]) == "output"
                self.kept[index] = not loads or outside or any(self.kept[other] for other in loads)
        if all(self.kept):
            raise NetlistError("every cell touches an analog net, so nothing runs event-driven")

        self.drivers, self.loads = {}, {}
        for port in ports:
            if directions[port] == "input":
                self.drivers[port] = [("outside", None, None)]
            elif directions[port] == "output":
                self.loads.setdefault(port, []).append(("outside", None, None))
            else:
                raise NetlistError(f"port {port} is neither an input nor an output")
        for index, ((cell_type, _), pins) in enumerate(zip(instances, self.pins)):
            for pin, node, direction in pins:
                entry = (index, cell_type, pin)
                (self.drivers if direction == "output" else self.loads).setdefault(node, []).append(entry)
        for node in sorted(set(self.drivers) | set(self.loads)):
            count = len(self.drivers.get(node, []))
            if count != 1:
                raise NetlistError(f"net {node} has {count} drivers")

        # Nets that cross, in port order first, then by name
        order = {node: position for position, node in enumerate(ports)}
        def ordered(nodes):
            return sorted(nodes, key=lambda node: (order.get(node, len(order)), node))
        self.into = ordered(node for node, (driver,) in self.drivers.items()
                            if not self.on_events(driver) and any(self.on_events(load) for load in self.loads.get(node, [])))
        self.out_of = ordered(node for node, (driver,) in self.drivers.items()
                              if self.on_events(driver) and any(not self.on_events(load) for load in self.loads.get(node, [])))
        inside = {node for node, (driver,) in self.drivers.items() if self.on_events(driver)}
        if len(set(probes)) != len(probes):
            raise NetlistError("a probe is named twice")
        for probe in probes:
            if probe not in inside:
                raise NetlistError(f"probe {probe} is not a net driven on the event side")
        self.probes = [probe for probe in probes if probe not in self.out_of]

    def on_events(self, entry):
        return entry[0] != "outside" and not self.kept[entry[0]]

    def load_capacitance(self, node, events):
        """Pin capacitance that the node's loads on one side present."""
        return sum(self.library.capacitance(cell_type, pin) for entry in self.loads.get(node, [])
                   if entry[0] != "outside" and self.on_events(entry) == events
                   for _, cell_type, pin in [entry])


def verilog_name(node):
    return f"{node}_net" if node in VERILOG_WORDS else node


def events_verilog(split, module_name, source):
    inputs = [verilog_name(node) for node in split.into]
    outputs = [verilog_name(node) for node in split.out_of + split.probes]
    lines = ["// " + header(source)[2:], "`timescale 1ns/10ps",
             f"module {module_name} (" + ", ".join([f"input {name}" for name in inputs] +
                                                   [f"output {name}" for name in outputs]) + ");"]
    wires = sorted({verilog_name(node) for index, pins in enumerate(split.pins) if not split.kept[index]
                    for _, node, _ in pins} - set(inputs) - set(outputs))
    if wires:
        lines.append("  wire " + ", ".join(wires) + ";")
    for index, ((cell_type, _), pins) in enumerate(zip(split.instances, split.pins), 1):
        if split.kept[index - 1]:
            continue
        connections = ", ".join(f".{pin}({verilog_name(node)})" for pin, node, _ in pins)
        lines.append(f"  {cell_type} cell{index} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def mixed_netlist(split, top, events_file, source):
    width = len(str(len(split.instances)))
    digital = {node: f"{node}_event" for node in split.into + split.out_of + split.probes}
    taken = {node.lower() for pins in split.pins for _, node, _ in pins} | {port.lower() for port in split.ports}
    for node, name in digital.items():
        if name.lower() in taken:
            raise NetlistError(f"net {name} exists already, so {node} has no name for its event side")

    lines = [header(source),
             f".subckt {top} {' '.join(split.ports)} {' '.join(SUPPLIES.values())} supply=1.2",
             "", "* TRANSISTOR CELLS"]
    for index, ((cell_type, nodes), kept) in enumerate(zip(split.instances, split.kept), 1):
        if kept:
            lines.append(f"X{index:0{width}d} {' '.join(node for _, node in nodes)} {cell_type}")

    lines += ["", "* INTO THE EVENT SIDE",
              "* Each net is loaded by the kit pins that it reaches there and crosses at half",
              "* the supply, the level at which the kit's Verilog flops, with no clock-to-Q",
              "* delay, stay clear of their negative hold times. The event side has no delay",
              "* of its own, so the bridges add none."]
    for node in split.into:
        load = split.load_capacitance(node, True)
        lines.append(f"c{node}_pins {node} vss {load:.4g}")
    lines.append(f"ainto [{' '.join(split.into)}] [{' '.join(digital[node] for node in split.into)}] into_events")
    lines.append(".model into_events adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=1e-12 fall_delay=1e-12")

    lines += ["", "* EVENT SIDE",
              f"aevents [{' '.join(digital[node] for node in split.into)}] "
              f"[{' '.join(digital[node] for node in split.out_of + split.probes)}] null events",
              f'.model events d_cosim simulation="ivlng" sim_args=["{events_file}"] delay=1e-12']

    lines += ["", "* OUT OF THE EVENT SIDE",
              "* Each net leaves with the edges of the kit cell that drives it into the pins",
              "* that it reaches, full swing from the Liberty transition at the sharpest input."]
    for node in split.out_of:
        (index, cell_type, pin), = split.drivers[node]
        load = split.load_capacitance(node, False)
        try:
            rise, fall = split.library.edges(cell_type, pin, load)
        except LibertyError as error:
            raise NetlistError(str(error)) from None
        lines.append(f"aout_{node} [{digital[node]}] [{node}] out_{node}")
        lines.append(f".model out_{node} dac_bridge out_low=0 out_high={{supply}} out_undef={{supply/2}} "
                     f"t_rise={rise:.3g} t_fall={fall:.3g}")
    if split.probes:
        lines += ["", "* PROBES", "* Inner nets brought out for the benches, with no load."]
        for node in split.probes:
            lines.append(f"aprobe_{node} [{digital[node]}] [{node}] probe")
        lines.append(".model probe dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=1e-11 t_fall=1e-11")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def default_liberty():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / KIT / LIBERTY


def words(text):
    return [word for word in re.split(r"[,\s]+", text) if word]


def write(path, text):
    # Write through a temporary file so that a failed run leaves no netlist.
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a Yosys JSON netlist of sg13g2_stdcell cells as a SPICE subckt, "
                    "and optionally a mixed one whose cells off the analog nets run in Icarus.")
    parser.add_argument("json", help="netlist from Yosys write_json")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="wake_seq", help="module to write")
    parser.add_argument("--cells", default=None,
                        help="kit cell netlist with the .subckt pin order "
                             "(default: $PDK_ROOT/ihp-sg13g2/.../sg13g2_stdcell.spice)")
    parser.add_argument("--mixed", help="mixed SPICE subckt to write, named TOP_mixed")
    parser.add_argument("--events", help="Verilog of the event side to write, module TOP_events")
    parser.add_argument("--events-sim", help="compiled event side as d_cosim loads it "
                                             "(default: the --events path with .vvp)")
    parser.add_argument("--analog-nets", default="", help="ports whose cells stay transistors")
    parser.add_argument("--probes", default="", help="inner event nets brought out as analog nodes")
    parser.add_argument("--liberty", default=None,
                        help="Liberty for pin directions, loads and edges (default: the kit's typical)")
    args = parser.parse_args(argv)
    if bool(args.mixed) != bool(args.events):
        parser.error("--mixed and --events go together")

    try:
        pins = read_subckt_pins(args.cells or default_cell_spice())
        module = read_module(args.json, args.top)
        text = build_netlist(module, args.top, pins, args.json)
        if args.mixed:
            analog_nets = words(args.analog_nets)
            if not analog_nets:
                raise NetlistError("a mixed netlist needs --analog-nets")
            try:
                library = Library(args.liberty or default_liberty())
            except LibertyError as error:
                raise NetlistError(str(error)) from None
            split = Split(*resolve(module, pins), library, analog_nets, words(args.probes))
            events_sim = args.events_sim or str(Path(args.events).with_suffix(".vvp"))
            mixed = mixed_netlist(split, f"{args.top}_mixed", events_sim, args.json)
            events = events_verilog(split, f"{args.top}_events", args.json)
    except NetlistError as error:
        print(f"wake_seq_netlist: error: {error}", file=sys.stderr)
        return 1

    write(args.output, text)
    if args.mixed:
        write(args.mixed, mixed)
        write(args.events, events)
    return 0


if __name__ == "__main__":
    sys.exit(main())
