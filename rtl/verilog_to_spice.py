#!/usr/bin/env python3
"""Gate-level Verilog from Yosys to one SPICE subcircuit of kit cell instances."""
import re
import sys


def kit_pins(spice_path):
    pins = {}
    with open(spice_path) as library:
        for line in library:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def net_name(name, ports):
    name = name.strip().lstrip("\\").strip()
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if bit:
        base, index = bit.groups()
        return f"{base}{index}" if base in ports else f"{base}_{index}"
    if not re.fullmatch(r"\w+", name):
        raise ValueError(f"net {name!r} has no SPICE name")
    return name


def expand(text, widths):
    """Bits of one connection; a whole bus expands to its bits, lowest index first."""
    bits = []
    for part in text.strip().strip("{}").split(","):
        part = part.strip()
        if part in widths and widths[part] is not None:
            low, high = sorted(widths[part])
            bits += [f"{part}[{i}]" for i in range(low, high + 1)]
        else:
            bits.append(part)
    return bits


def main(verilog_path, spice_path, out_path):
    pins = kit_pins(spice_path)
    text = open(verilog_path).read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    header = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not header:
        raise ValueError(f"no module in {verilog_path}")
    module, port_text, body = header.groups()
    port_order = [p.strip().lstrip("\\").strip() for p in port_text.split(",")]
    if re.search(r"\bassign\b", body):
        raise ValueError("the netlist holds an assign; insbuf should have replaced it")

    # declarations
    widths = {}
    for kind, high, low, name in re.findall(
            r"\b(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s*)?(\\\S+|\w+)\s*;", body):
        name = name.lstrip("\\")
        widths[name] = (int(high), int(low)) if high else None
    ports = set(port_order)

    port_bits = []
    for port in port_order:
        port_bits += [net_name(bit, ports) for bit in expand(port, widths)]

    # instances
    lines = []
    used = set()
    statement = re.compile(r"(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S)
    for cell, instance, connections in statement.findall(body):
        if cell in ("input", "output", "inout", "wire", "reg"):
            continue
        if cell not in pins:
            raise ValueError(f"{instance}: cell {cell} is not in the kit's SPICE")
        nets = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
            if pin not in pins[cell]:
                raise ValueError(f"{instance}: {cell} has no pin {pin}")
            bits = expand(net, widths) if net.strip() else []
            if len(bits) > 1:
                raise ValueError(f"{instance}.{pin}: {net.strip()} is wider than one bit")
            if bits:
                if re.fullmatch(r"\d*'[bhd][01xz]+|\d+", bits[0]):
                    raise ValueError(f"{instance}.{pin}: constant {bits[0]}; tie cells should drive it")
                nets[pin] = net_name(bits[0], ports)
        name = "x" + instance.lstrip("\\").strip("_").replace("$", "_")
        if name in used:
            raise ValueError(f"instance name {name} appears twice")
        used.add(name)

        nodes = []
        for pin in pins[cell]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
            elif pin in nets:
                nodes.append(nets[pin])
            elif pin in ("Q_N", "Q", "X", "Y", "L_HI", "L_LO"):
                nodes.append(f"{name}_{pin.lower()}_open")
            else:
                raise ValueError(f"{instance}: input {pin} of {cell} is not connected")
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    if not lines:
        raise ValueError(f"no cells in {verilog_path}")
    with open(out_path, "w") as out:
        out.write(f"* {module}: kit cells from {verilog_path}, written by rtl/verilog_to_spice.py\n")
        out.write(f".subckt {module} VDD VSS {' '.join(port_bits)}\n")
        out.write("\n".join(lines) + "\n")
        out.write(f".ends {module}\n")
    print(f"{out_path}: {len(lines)} cells")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: verilog_to_spice.py NETLIST.v KIT.spice OUT.spice")
    try:
        main(*sys.argv[1:])
    except ValueError as error:
        sys.exit(f"verilog_to_spice: {error}")
