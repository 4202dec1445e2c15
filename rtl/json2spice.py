#!/usr/bin/env python3
"""Write Yosys's kit-cell netlist (write_json) as a SPICE subcircuit of the kit's cells.

Usage: json2spice.py NETLIST.json KIT_CELLS.spice TOP SUBCKT PORTS OUT.spice

PORTS is the subcircuit's port order after the supplies VDD VSS, as a blank-separated
list of the module's port names (a bus is written MSB first, name_N). Each net gets an
estimated wire load, 1 fF plus 0.5 fF for each gate input it drives (short local
wires of a block of about 70 um x 70 um), as a kit cparasitic to VSS.

Fails (exit 1) on anything it cannot map: a cell that the kit's SPICE does not define,
a constant bit (Yosys's hilomap should have put tie cells there), an unconnected input
pin, an output port that shares its net with another port, or ports other than PORTS.
"""
import json
import sys

WIRE_C0, WIRE_C_FANOUT = 1.0, 0.5  # fF


def die(message):
    sys.exit(f"json2spice: {message}")


def kit_pins(path):
    pins = {}
    for line in open(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def main(args):
    if len(args) != 6:
        die(__doc__.split("\n")[2])
    netlist_path, kit_path, top, subckt, port_order, out_path = args
    modules = json.load(open(netlist_path))["modules"]
    if top not in modules:
        die(f"no module {top} in {netlist_path}")
    module, kit = modules[top], kit_pins(kit_path)

    names = {}  # bit id -> net name
    port_nets = []  # subcircuit port order
    ports = module["ports"]
    if sorted(ports) != sorted(port_order.split()):
        die(f"ports {sorted(ports)} differ from the order given {sorted(port_order.split())}")
    for port in port_order.split():
        bits, width = ports[port]["bits"], len(ports[port]["bits"])
        offset, upto = module["netnames"].get(port, {}).get("offset", 0), module["netnames"].get(port, {}).get("upto", 0)
        labels = []
        for i, bit in enumerate(bits):
            if isinstance(bit, str):
                die(f"port {port} bit {i} is the constant {bit}")
            index = offset + (width - 1 - i if upto else i)
            label = port if width == 1 else f"{port}_{index}"
            if bit in names:
                die(f"port bit {label} shares its net with {names[bit]}: insert a buffer")
            names[bit] = label
            labels.append(label)
        port_nets += labels if upto else labels[::-1]  # MSB first

    lines, fanout, cells, flops, dangling = [], {}, {}, 0, 0
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items(), key=lambda item: item[0])):
        kind = cell["type"]
        if kind not in kit:
            die(f"cell {cell_name} of type {kind} is not in {kit_path}")
        cells[kind] = cells.get(kind, 0) + 1
        flops += kind.startswith("sg13g2_df")
        nodes = []
        for pin in kit[kind]:
            if pin == "VDD":
                nodes.append("VDD")
                continue
            if pin == "VSS":
                nodes.append("VSS")
                continue
            bits = cell["connections"].get(pin)
            direction = cell.get("port_directions", {}).get(pin)
            if not bits:
                if direction != "output":
                    die(f"input pin {pin} of {cell_name} ({kind}) is not connected")
                dangling += 1
                nodes.append(f"nc{dangling}")
                continue
            bit = bits[0]
            if isinstance(bit, str):
                die(f"pin {pin} of {cell_name} ({kind}) is tied to the constant {bit}")
            net = names.setdefault(bit, f"n{bit}")
            if direction == "input":
                fanout[net] = fanout.get(net, 0) + 1
            nodes.append(net)
        lines.append(f"xu{number} {' '.join(nodes)} {kind}")

    wires = [f"xw_{net} {net} VSS cparasitic c={WIRE_C0 + WIRE_C_FANOUT * fanout.get(net, 0):g}f"
             for net in sorted(set(names.values()))]
    count = sum(cells.values())
    head = [f"* {subckt}: {top} synthesised by Yosys (rtl/synth.tcl) to the kit's standard cells,",
            f"* written by rtl/json2spice.py from {netlist_path}. Do not edit: `make rtl` rewrites it.",
            f"* {count} cells, of which {flops} flip-flops:",
            *(f"*   {n:4d} {kind}" for kind, n in sorted(cells.items())),
            f"* Wire loads: {WIRE_C0:g} fF + {WIRE_C_FANOUT:g} fF per gate input on every signal net (estimate).",
            f".subckt {subckt} VDD VSS {' '.join(port_nets)}"]
    with open(out_path, "w") as out:
        out.write("\n".join(head + lines + ["* wire-load estimates"] + wires + [f".ends {subckt}", ""]))
    print(f"{out_path}: {count} cells, {flops} flip-flops, {len(wires)} nets")


if __name__ == "__main__":
    main(sys.argv[1:])
