#!/usr/bin/env python3
"""Write the routed lc_seq (the flow's 6_final.v and 6_final.spef) as a SPICE subcircuit of the
kit's cells, with each routed net's extracted capacitance as a kit cparasitic.

Usage: route2spice.py FINAL.v FINAL.spef FINAL.def KIT_CELLS.spice TOP SUBCKT PORTS OUT.spice

PORTS is the subcircuit's port order after the supplies VDD VSS, as in rtl/json2spice.py: the
module's port names, a bus written MSB first as name_N. The routed netlist then replaces the
synthesised one (build/lc_seq_syn.spice) node for node at its ports.

The flow writes 6_final.v without its physical-only cells; FINAL.def lists them, and those
whose kit SPICE subcircuit holds no device (fill cells) are counted in the header and left out.
A DEF component that is neither in the netlist nor device-free is an error.

Each net's capacitance is the SPEF's total for it: its capacitance to ground plus its coupling
to the nets beside it, all put to ground (a neighbour that switches the same way would see
less, one the other way more). The flow extracts at nominal; cparasitic follows the kit's
capacitance corner in the simulation. Pin capacitance is not in it (the cells' transistors
carry their own).

Fails (exit 1) on anything it cannot map: a cell that the kit's SPICE does not define, a
constant or an assign in the netlist, an unconnected input pin, a net of more than one pin
that the SPEF does not hold, or ports other than PORTS.
"""
import re
import sys

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:;,.{}=#]")


def die(message):
    sys.exit(f"route2spice: {message}")


def kit_cells(path):
    """{cell: (pins, device_count)} from the kit's SPICE library."""
    cells, current = {}, None
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1:
            current = words[1]
            cells[current] = [words[2:], 0]
        elif key == ".ends":
            current = None
        elif current and not words[0].startswith((".", "+")):
            cells[current][1] += 1
    return {name: (pins, devices) for name, (pins, devices) in cells.items()}


def verilog_tokens(path):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", open(path).read(), flags=re.S)
    tokens, at = [], 0
    for match in TOKEN.finditer(text):
        if text[at:match.start()].strip():
            die(f"{path}: cannot read '{text[at:match.start()].strip()[:40]}'")
        tokens.append(match.group())
        at = match.end()
    return tokens


def name_of(token):
    return token[1:] if token.startswith("\\") else token


def read_verilog(path, top):
    """(ports {name: (direction, msb, lsb)}, port order, instances [(cell, name, {pin: net})])."""
    tokens = verilog_tokens(path)
    statements, current = [], []
    for token in tokens:
        if token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    module = None
    ports, order, instances = {}, [], []
    for words in statements:
        if not words:
            continue
        head = words[0]
        if head == "module":
            module = name_of(words[1])
            order = [name_of(w) for w in words[2:] if w not in "(),"]
            continue
        if module != top:
            if head == "endmodule":
                module = None
            continue
        if head == "endmodule":
            module = None
        elif head in ("input", "output", "inout"):
            msb = lsb = None
            rest = words[1:]
            if rest and rest[0] == "[":
                msb, lsb = int(rest[1]), int(rest[3])
                rest = rest[5:]
            for w in rest:
                if w != ",":
                    ports[name_of(w)] = (head, msb, lsb)
        elif head == "wire":
            continue
        elif head == "assign":
            die(f"{path}: an assign ({' '.join(words)[:60]}): not a netlist of cells")
        else:
            instances.append(read_instance(path, words))
    if not instances:
        die(f"{path}: no module {top} with cells")
    return ports, order, instances


def read_instance(path, words):
    cell, name = words[0], name_of(words[1])
    if words[2] != "(" or words[-1] != ")":
        die(f"{path}: cannot read instance {name} of {cell}")
    pins, body, i = {}, words[3:-1], 0
    while i < len(body):
        if body[i] == ",":
            i += 1
            continue
        if body[i] != "." or body[i + 2] != "(":
            die(f"{path}: instance {name}: connections must be by name")
        pin = body[i + 1]
        close = body.index(")", i + 3)
        expr = body[i + 3:close]
        i = close + 1
        if not expr:
            pins[pin] = None
        elif len(expr) == 1 and re.fullmatch(r"\d+'.*", expr[0]):
            die(f"instance {name} pin {pin} is tied to the constant {expr[0]}: tie cells expected")
        elif len(expr) == 1:
            pins[pin] = name_of(expr[0])
        elif len(expr) == 4 and expr[1] == "[" and expr[3] == "]":
            pins[pin] = f"{name_of(expr[0])}[{expr[2]}]"
        else:
            die(f"instance {name} pin {pin}: cannot read '{' '.join(expr)}'")
    return cell, name, pins


def read_spef(path):
    """{net name: total capacitance in fF}."""
    text = open(path).read()
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(PF|FF)\s*$", text, re.M)
    if not unit:
        die(f"{path}: no *C_UNIT line")
    scale = float(unit.group(1)) * (1000.0 if unit.group(2) == "PF" else 1.0)
    names = {}
    block = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)", text, re.M | re.S)
    if block:
        for line in block.group(1).splitlines():
            words = line.split()
            if len(words) == 2:
                names[words[0]] = words[1]
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+([0-9.eE+-]+)", text, re.M):
        net = re.sub(r"\\(.)", r"\1", names.get(key, key))
        caps[net] = float(value) * scale
    if not caps:
        die(f"{path}: no *D_NET")
    return caps


def def_masters(path):
    """{instance: master} from the DEF's COMPONENTS."""
    text = open(path).read()
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        die(f"{path}: no COMPONENTS")
    found = {}
    for name, master in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(1), re.M):
        found[re.sub(r"\\(.)", r"\1", name)] = master
    return found


def main(args):
    if len(args) != 8:
        die(__doc__.split("\n")[3])
    v_path, spef_path, def_path, kit_path, top, subckt, port_order, out_path = args
    kit = kit_cells(kit_path)
    ports, _, instances = read_verilog(v_path, top)
    caps = read_spef(spef_path)

    # Ports: bus bits MSB first, as name_N.
    if sorted(ports) != sorted(port_order.split()):
        die(f"ports {sorted(ports)} differ from the order given {sorted(port_order.split())}")
    node, port_nodes = {}, []
    for port in port_order.split():
        direction, msb, lsb = ports[port]
        if direction == "inout":
            die(f"port {port} is an inout")
        if msb is None:
            node[port] = port
            port_nodes.append(port)
            continue
        for bit in sorted(range(min(msb, lsb), max(msb, lsb) + 1), reverse=True):
            node[f"{port}[{bit}]"] = f"{port}_{bit}"
            port_nodes.append(f"{port}_{bit}")
    used = set(port_nodes) | {"VDD", "VSS"}

    def spice_node(net):
        if net not in node:
            base = re.sub(r"[^A-Za-z0-9_]", "_", net)
            label, k = base, 1
            while label in used or label.lower() in ("vdd", "vss", "0"):
                label, k = f"{base}_{k}", k + 1
            used.add(label)
            node[net] = label
        return node[net]

    lines, counts, flops, dangling, pins_on = [], {}, 0, 0, {}
    logical, instance_labels = set(), set()
    for cell, name, pins in instances:
        if cell not in kit:
            die(f"cell {name} of type {cell} is not in {kit_path}")
        kit_pins, devices = kit[cell]
        if not devices:
            die(f"cell {name} ({cell}) has no devices but is in the netlist")
        logical.add(name)
        counts[cell] = counts.get(cell, 0) + 1
        flops += cell.startswith("sg13g2_df")
        unknown = set(pins) - set(kit_pins)
        if unknown:
            die(f"cell {name} ({cell}) has pins {sorted(unknown)} that the kit's subcircuit lacks")
        nodes = []
        for pin in kit_pins:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            net = pins.get(pin)
            if net is None:
                # The kit's outputs of a cell: X, Y, Q, Q_N, L_HI, L_LO.
                if pin not in ("X", "Y", "Q", "Q_N", "L_HI", "L_LO"):
                    die(f"input pin {pin} of {name} ({cell}) is not connected")
                dangling += 1
                nodes.append(f"nc{dangling}")
                continue
            pins_on[net] = pins_on.get(net, 0) + 1
            nodes.append(spice_node(net))
        label = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if label in instance_labels:
            die(f"instance {name}: its SPICE name {label} is taken")
        instance_labels.add(label)
        lines.append(f"{label} {' '.join(nodes)} {cell}")

    # Physical-only cells: in the DEF, not in the netlist; each must hold no device.
    left_out = {}
    for name, master in def_masters(def_path).items():
        if name in logical:
            continue
        if master not in kit:
            die(f"{def_path}: {name} ({master}) is not in the netlist nor in {kit_path}")
        if kit[master][1]:
            die(f"{def_path}: {name} ({master}) has devices but is not in the netlist")
        left_out[master] = left_out.get(master, 0) + 1

    wires, total = [], 0.0
    for net in sorted(pins_on, key=lambda n: node[n]):
        cap = caps.get(net)
        if cap is None:
            if pins_on[net] + (net in node and node[net] in port_nodes) > 1:
                die(f"net {net} connects {pins_on[net]} pins but {spef_path} has no parasitics for it")
            continue
        total += cap
        wires.append(f"xw_{node[net]} {node[net]} VSS cparasitic c={cap:.4g}f")
    count = sum(counts.values())
    head = [f"* {subckt}: {top} placed and routed by the kit's OpenROAD flow (flow/config.mk), written",
            f"* by flow/route2spice.py from {v_path} and {spef_path}.",
            "* Do not edit: `make flow-check` rewrites it.",
            f"* {count} cells, of which {flops} flip-flops:",
            *(f"*   {n:4d} {cell}" for cell, n in sorted(counts.items())),
            "* Left out, no devices: " + (", ".join(f"{n} {m}" for m, n in sorted(left_out.items())) or "none"),
            f"* Wires: {len(wires)} routed nets, extracted (OpenRCX, nominal), {total:.1f} fF in all,",
            "* each net's total (ground and coupling) as a kit cparasitic to VSS.",
            f".subckt {subckt} VDD VSS {' '.join(port_nodes)}"]
    with open(out_path, "w") as out:
        out.write("\n".join(head + lines + ["* extracted wire capacitance"] + wires + [f".ends {subckt}", ""]))
    print(f"{out_path}: {count} cells, {flops} flip-flops, {len(wires)} nets, {total:.1f} fF of wire")


if __name__ == "__main__":
    main(sys.argv[1:])
