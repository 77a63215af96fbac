#!/usr/bin/env python3
"""Write the SPICE netlist of sh_seq from its Yosys gate-level netlist."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PORTS = ["vdd", "vss", "clk", "en", "pok", "range", "ready", "pd", "rst", "run", "rngq"]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CELL_PREFIX = "sky130_fd_sc_hd__"
TIE_CELL = CELL_PREFIX + "conb_1"
IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"(?:{IDENT}(?:\s*\[\d+\])?)"
CONST = r"(?:1'b[01])"


class NetlistError(Exception):
    pass


def kit_dir():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    return Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def read_kit_pins(spice_path):
    """Pin order of every kit cell, from its .subckt line."""
    pins = {}
    lines = spice_path.read_text().splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split()
        i += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while i < len(lines) and lines[i].startswith("+"):
            words += lines[i][1:].split()
            i += 1
        pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return pins


def read_kit_outputs(blackbox_path):
    """Output pins of every kit cell, from the blackbox models."""
    outputs = {}
    name = None
    for line in blackbox_path.read_text().splitlines():
        match = re.match(r"\s*module\s+(\S+)\s*\(", line)
        if match:
            name = match.group(1)
            outputs[name] = set()
        elif name and re.match(r"\s*endmodule", line):
            name = None
        elif name:
            match = re.match(r"\s*output\s+(.*);", line)
            if match:
                outputs[name].update(p.strip() for p in match.group(1).split(","))
    return outputs


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_key(token):
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    return re.sub(r"\s+", "", token)


def split_statements(text):
    """Split at semicolons, skipping those inside escaped names (which end at white space)."""
    statements = []
    current = []
    escaped = False
    for char in text:
        if escaped:
            escaped = not char.isspace()
        elif char == "\\":
            escaped = True
        elif char == ";":
            statements.append("".join(current).strip())
            current = []
            continue
        current.append(char)
    if "".join(current).strip():
        raise NetlistError(f"statement without semicolon: {''.join(current).strip()}")
    return [s for s in statements if s]


def parse_netlist(text):
    """Return ports, declared nets, assigns and cell instances of the one module."""
    text = strip_comments(text)
    modules = re.findall(rf"\bmodule\s+({IDENT})\s*\(", text)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}: {modules}")
    body = re.search(r"\bmodule\b.*?;(.*)\bendmodule\b", text, flags=re.S)
    if not body:
        raise NetlistError("module has no endmodule")

    ports = {}
    nets = set()
    assigns = []
    cells = []
    for statement in split_statements(body.group(1)):
        statement = " ".join(statement.split())
        declaration = re.fullmatch(rf"(input|output|inout|wire)\s+(\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?({IDENT})", statement)
        if declaration:
            kind, width, msb, lsb, name = declaration.groups()
            name = net_key(name)
            if width:
                low, high = sorted((int(msb), int(lsb)))
                bits = [f"{name}[{i}]" for i in range(low, high + 1)]
            else:
                bits = [name]
            if kind == "wire":
                nets.update(bits)
            else:
                if width:
                    raise NetlistError(f"port {name} is a bus, run splitnets -ports")
                ports[name] = kind
            continue

        assign = re.fullmatch(rf"assign\s+({NET})\s*=\s*({NET}|{CONST})", statement)
        if assign:
            assigns.append((net_key(assign.group(1)), net_key(assign.group(2))))
            continue
        if statement.startswith("assign"):
            raise NetlistError(f"cannot resolve: {statement}")

        instance = re.fullmatch(rf"({IDENT})\s+({IDENT})\s*\((.*)\)", statement)
        if instance:
            cell, name, pins_text = instance.groups()
            connections = {}
            for item in re.split(r",\s*(?=\.)", pins_text.strip()):
                pin = re.fullmatch(rf"\.(\w+)\s*\(\s*({NET}|{CONST})?\s*\)", item.strip())
                if not pin:
                    raise NetlistError(f"cannot parse connection '{item}' of {name}")
                if pin.group(2) is not None:
                    connections[pin.group(1)] = net_key(pin.group(2))
            cells.append((cell, net_key(name), connections))
            continue

        raise NetlistError(f"cannot parse statement: {statement}")
    return ports, nets, assigns, cells


class Aliases:
    """Union of nets joined by assign statements, represented by a port where one exists."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = ports

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, left, right):
        a, b = self.find(left), self.find(right)
        if a == b:
            return
        if a in self.ports and b in self.ports:
            raise NetlistError(f"assign shorts ports {a} and {b}, run insbuf")
        if b in self.ports or b.startswith("1'b"):
            a, b = b, a
        if a.startswith("1'b") and b in self.ports:
            raise NetlistError(f"assign ties port {b} to a constant")
        self.parent[b] = a


def spice_name(net):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net).lower()
    if name in ("0", "gnd") or name[0].isdigit():
        name = "n" + name
    return name


def convert(netlist_path, source, kit_spice, kit_blackbox):
    kit_pins = read_kit_pins(kit_spice)
    kit_outputs = read_kit_outputs(kit_blackbox)
    ports, nets, assigns, cells = parse_netlist(netlist_path.read_text())

    expected = set(PORTS) - set(SUPPLY.values())
    if set(ports) != expected:
        missing = sorted(expected - set(ports))
        extra = sorted(set(ports) - expected)
        raise NetlistError(f"module ports differ from the subckt: missing {missing}, unexpected {extra}")
    known = set(ports) | nets
    if known & {"tie_lo", "tie_hi"}:
        raise NetlistError("netlist uses a name reserved for tie nets")

    aliases = Aliases(set(ports))
    for left, right in assigns:
        for side in (left, right):
            if side not in known and not side.startswith("1'b"):
                raise NetlistError(f"assign uses undeclared net {side}")
        aliases.join(left, right)

    # constants from assigns or pins go through one tie cell
    tie_nets = {"1'b0": "tie_lo", "1'b1": "tie_hi"}
    ties_used = set()

    def resolve(net, where):
        if net not in known and not net.startswith("1'b"):
            raise NetlistError(f"{where} uses undeclared net {net}")
        root = aliases.find(net)
        if root.startswith("1'b"):
            ties_used.add(root)
            return tie_nets[root]
        return root

    lines = []
    driven = {}
    loads = set()
    instance_names = set()
    for cell, name, connections in cells:
        if not cell.startswith(CELL_PREFIX) or cell not in kit_pins:
            raise NetlistError(f"unknown cell {cell} ({name})")
        if cell not in kit_outputs:
            raise NetlistError(f"no pin directions for {cell}")
        signal_pins = [p for p in kit_pins[cell] if p not in SUPPLY]
        unknown = set(connections) - set(signal_pins)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {sorted(unknown)}")
        instance = "x" + spice_name(name)
        if instance in instance_names:
            raise NetlistError(f"instance name {instance} is not unique")
        instance_names.add(instance)

        nodes = []
        for pin in kit_pins[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                net = resolve(connections[pin], f"{name}.{pin}")
                if pin in kit_outputs[cell]:
                    if net in driven or net in tie_nets.values():
                        raise NetlistError(f"net {net} is driven by {driven.get(net, 'a constant')} and {name}.{pin}")
                    driven[net] = f"{name}.{pin}"
                else:
                    loads.add(net)
                nodes.append(net)
            elif pin in kit_outputs[cell]:
                nodes.append(f"{name}_{pin}_open")
            else:
                raise NetlistError(f"input {pin} of {name} ({cell}) is not connected")
        lines.append((instance, nodes, cell))

    for port, kind in ports.items():
        root = aliases.find(port)
        if kind == "output" and root not in driven:
            raise NetlistError(f"output port {port} has no driver")
        if kind == "input" and root in driven:
            raise NetlistError(f"input port {port} is driven by {driven[root]}")
    for net in loads:
        if net not in driven and net not in ports and net not in tie_nets.values():
            raise NetlistError(f"net {net} has loads but no driver")

    for constant in sorted(ties_used):
        pin = "LO" if constant == "1'b0" else "HI"
        nodes = [SUPPLY[p] if p in SUPPLY else (tie_nets[constant] if p == pin else f"tie_{p.lower()}_open")
                 for p in kit_pins[TIE_CELL]]
        lines.append((f"xtie_{pin.lower()}", nodes, TIE_CELL))

    # ngspice folds case, so names must stay distinct after lower-casing
    names = {}
    for _, nodes, _ in lines:
        for node in nodes:
            names.setdefault(spice_name(node), set()).add(node)
    for name, originals in names.items():
        if len(originals) > 1:
            raise NetlistError(f"nets {sorted(originals)} collide as {name}")
    if len({i.lower() for i, _, _ in lines}) != len(lines):
        raise NetlistError("instance names collide")

    script = Path(__file__).resolve().relative_to(ROOT)
    netlist = netlist_path.resolve()
    if netlist.is_relative_to(ROOT):
        netlist = netlist.relative_to(ROOT)
    text = [
        f"* generated by {script} from {source}, synthesised by scripts/synth_seq.sh to {netlist}",
        "* do not edit by hand: change the RTL and rebuild",
        ".subckt sh_seq " + " ".join(PORTS),
    ]
    for instance, nodes, cell in lines:
        text.append(f"{instance} {' '.join(spice_name(n) for n in nodes)} {cell}")
    text.append(".ends")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=ROOT / "build/seq/sh_seq.v", type=Path)
    parser.add_argument("-o", "--output", default=ROOT / "circuits/sh_seq.spice", type=Path)
    parser.add_argument("--source", default="rtl/sh_seq.sv")
    args = parser.parse_args()

    try:
        kit = kit_dir()
        if not args.netlist.is_file():
            raise NetlistError(f"no netlist at {args.netlist}, run scripts/synth_seq.sh")
        text = convert(args.netlist, args.source, kit / "spice" / "sky130_fd_sc_hd.spice",
                       kit / "verilog" / "sky130_fd_sc_hd__blackbox.v")
    except (NetlistError, OSError) as error:
        print(f"seq2spice: {error}", file=sys.stderr)
        return 1

    args.output.write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
