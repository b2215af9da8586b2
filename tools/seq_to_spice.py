#!/usr/bin/env python3
# ============================================================================
# seq_to_spice.py   mapped sequencer Verilog to a kit-cell SPICE subcircuit
# ============================================================================

import argparse
import os
import re
import sys

PORTS = ["CLK", "PD", "RST", "GOOD", "EN", "FAST", "READY", "VDD", "VSS"]
INPUTS = {"CLK", "PD", "RST", "GOOD"}
OUTPUTS = {"EN", "FAST", "READY"}
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit subcircuits
# ----------------------------------------------------------------------------
def read_kit_pins(path):
    """Pin order of every kit subcircuit, and the names of those that hold
    no device (fill and tap cells)."""
    pins = {}
    devices = {}
    current = None
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if len(fields) >= 2 and keyword == ".subckt":
            current = fields[1]
            pins[current] = [f for f in fields[2:] if "=" not in f]
            devices[current] = 0
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("*"):
            devices[current] += 1
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    empty = {cell for cell, count in devices.items() if count == 0}
    return pins, empty


# ----------------------------------------------------------------------------
# Structural Verilog
# ----------------------------------------------------------------------------
def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize(text):
    pattern = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\S")
    return pattern.findall(text)


def net_name(token):
    return token[1:] if token.startswith("\\") else token


def parse_module(text):
    statements = [s.strip() for s in strip_comments(text).split(";")]
    module = None
    ports = {}
    instances = []
    assigns = []
    for statement in statements:
        if not statement:
            continue
        tokens = tokenize(statement)
        head = tokens[0]
        if head == "module":
            if module is not None:
                raise NetlistError("more than one module in the netlist")
            module = tokens[1]
        elif head == "endmodule":
            rest = tokens[1:]
            if rest:
                raise NetlistError(f"text after endmodule: {' '.join(rest)}")
        elif head in ("input", "output", "inout"):
            if "[" in statement and ":" in statement:
                raise NetlistError(f"bus port left in netlist: {statement}")
            ports[net_name(tokens[-1])] = head
        elif head == "wire":
            continue
        elif head == "assign":
            match = re.fullmatch(r"assign\s+(\S+)\s*=\s*(\S+)", statement, flags=re.S)
            if not match:
                raise NetlistError(f"unparsed assign: {statement}")
            assigns.append((net_name(match.group(1)), net_name(match.group(2))))
        elif head.startswith(CELL_PREFIX):
            instances.append(parse_instance(statement))
        else:
            raise NetlistError(f"unparsed statement: {statement[:80]}")
    if module is None:
        raise NetlistError("no module found")
    return module, ports, instances, assigns


def parse_instance(statement):
    match = re.match(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)\s*$", statement, flags=re.S)
    if not match:
        raise NetlistError(f"unparsed instance: {statement[:80]}")
    cell, name, body = match.groups()
    connections = {}
    for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)", body):
        net = net.strip()
        if re.fullmatch(r"\d+'[bB][01]", net):
            raise NetlistError(f"constant {net} on {name}.{pin}: map constants to conb cells")
        connections[pin] = net_name(net)
    if len(connections) != body.count("."):
        raise NetlistError(f"unparsed connection on {name}: {body.strip()[:80]}")
    return cell, net_name(name), connections


# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------
def spice_name(name):
    # Yosys numbers its nets (_07_), and a bare 0 would be ground in SPICE
    clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"
    return clean if clean[0].isalpha() else "n" + clean


def resolve_aliases(assigns):
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in assigns:
        if re.fullmatch(r"\d+'[bB][01]", right):
            raise NetlistError(f"constant assign to {left}: map constants to conb cells")
        a, b = find(left), find(right)
        if a == b:
            continue
        # Ports keep their names
        if b in PORTS:
            a, b = b, a
        if a in PORTS and b in PORTS:
            raise NetlistError(f"ports {a} and {b} are shorted")
        parent[b] = a
    return find


def build_spice(module, ports, instances, assigns, kit_pins, empty=frozenset()):
    if module != "cicro_seq":
        raise NetlistError(f"top module is {module}, expected cicro_seq")
    signal_ports = [p for p in PORTS if p not in ("VDD", "VSS")]
    if set(ports) != set(signal_ports):
        raise NetlistError(f"ports {sorted(ports)} differ from {signal_ports}")
    for port in signal_ports:
        wanted = "input" if port in INPUTS else "output"
        if ports[port] != wanted:
            raise NetlistError(f"port {port} is {ports[port]}, expected {wanted}")

    find = resolve_aliases(assigns)
    names = {}
    taken = set(PORTS)

    def spice_net(net):
        root = find(net)
        if root in PORTS:
            return root
        if root not in names:
            name = spice_name(root)
            while name in taken:
                name += "_x"
            taken.add(name)
            names[root] = name
        return names[root]

    lines = []
    drivers = {}
    loads = {}
    dropped = 0
    for cell, name, connections in instances:
        if cell not in kit_pins:
            raise NetlistError(f"cell {cell} of {name} is not in the kit's SPICE library")
        order = kit_pins[cell]

        # Fill and tap cells hold no device. Decaps do and are kept.
        if cell in empty:
            if connections:
                raise NetlistError(f"{name} ({cell}) holds no device but has signal pins")
            dropped += 1
            continue

        signal_pins = [p for p in order if p not in SUPPLY]
        missing = set(signal_pins) - set(connections)
        extra = set(connections) - set(signal_pins)
        if extra:
            raise NetlistError(f"{name} ({cell}) has pins {sorted(extra)} the kit cell lacks")
        nets = []
        for pin in order:
            if pin in SUPPLY:
                nets.append(SUPPLY[pin])
            elif pin in missing:
                # Only an unused conb output may stay open
                if cell != CELL_PREFIX + "conb_1":
                    raise NetlistError(f"pin {pin} of {name} ({cell}) is not connected")
                nets.append(f"{spice_name(name)}_{pin}_open")
            else:
                net = spice_net(connections[pin])
                nets.append(net)
                if is_output_pin(cell, pin):
                    drivers.setdefault(net, []).append(name)
                else:
                    loads.setdefault(net, []).append(name)
        lines.append((f"X{spice_name(name)}", nets, cell))

    for net, owners in drivers.items():
        if len(owners) > 1:
            raise NetlistError(f"net {net} has {len(owners)} drivers")
    for net in loads:
        if net not in drivers and net not in INPUTS:
            raise NetlistError(f"net {net} has no driver")
    for port in OUTPUTS:
        if port not in drivers:
            raise NetlistError(f"output {port} is not driven")
    return lines, dropped


def is_output_pin(cell, pin):
    return pin in ("X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM")


def write_spice(path, lines, source):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        command = " ".join(["python3", "tools/seq_to_spice.py"] + sys.argv[1:])
        handle.write(f"* Generated by tools/seq_to_spice.py from {source}: {command}\n")
        handle.write("* Kit cells sky130_fd_sc_hd are not included here.\n")
        handle.write(f".subckt cicro_seq {' '.join(PORTS)}\n")
        for name, nets, cell in lines:
            handle.write(f"{name} {' '.join(nets)} {cell}\n")
        handle.write(".ends cicro_seq\n")


# ----------------------------------------------------------------------------
# Check of the written file
# ----------------------------------------------------------------------------
def check_written(path, kit_pins, expected):
    count = 0
    with open(path) as handle:
        text = handle.read()
    if re.search(r"^\s*\.(include|lib)\b", text, flags=re.M | re.I):
        raise NetlistError("written netlist includes a library")
    header = re.search(r"^\.subckt\s+(.*)$", text, flags=re.M)
    if not header or header.group(1).split() != ["cicro_seq"] + PORTS:
        raise NetlistError("written .subckt line differs from the port order")
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        cell = fields[-1]
        nets = fields[1:-1]
        order = kit_pins.get(cell)
        if order is None or len(order) != len(nets):
            raise NetlistError(f"written line does not match the kit's pins: {line}")
        for pin, net in zip(order, nets):
            if pin in SUPPLY and net != SUPPLY[pin]:
                raise NetlistError(f"{fields[0]} has {pin} on {net}")
        count += 1
    if count != expected:
        raise NetlistError(f"wrote {count} instances, expected {expected}")


def main():
    parser = argparse.ArgumentParser(description="mapped cicro_seq Verilog to SPICE")
    parser.add_argument("verilog", help="mapped netlist from syn/cicro_seq.tcl")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--kit", default=None, help="kit cell SPICE library")
    parser.add_argument("--max-flops", type=int, default=10, help="largest flop count allowed")
    args = parser.parse_args()

    kit = args.kit
    if kit is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("error: PDK_ROOT is not set", file=sys.stderr)
            return 2
        kit = os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    try:
        kit_pins, empty = read_kit_pins(kit)
        with open(args.verilog) as handle:
            module, ports, instances, assigns = parse_module(handle.read())
        lines, dropped = build_spice(module, ports, instances, assigns, kit_pins, empty)
        write_spice(args.spice, lines, args.verilog)
        check_written(args.spice, kit_pins, len(lines))
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    flops = sum(1 for _, _, cell in lines if re.search(r"__(df|edf|sdf|dlx|dlr)", cell))
    decaps = sum(1 for _, _, cell in lines if re.search(r"__decap_", cell))
    print(f"cells = {len(lines)}")
    print(f"flops = {flops}")
    print(f"decaps = {decaps}")
    print(f"empty_cells_dropped = {dropped}")
    if flops > args.max_flops:
        print(f"error: {flops} flops, more than {args.max_flops}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
