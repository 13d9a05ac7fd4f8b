"""Resistance of the varactor array's nets, read from its RC extraction.

Each bank's gates, VSS-group sources and drains, bypass cmim bottom plates and bulk terminals are tied together as
one sink, and the resistance from the net's port node to that sink is solved on the netlist's own R elements. A
raised group is read from its cmims' top plates to its own sources and drains, and the worst group is printed.
"""
import re
import sys

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg
from scipy.sparse import csgraph

OPEN_OHM = 1e9


def read_netlist(path):
    """The R elements and the devices of a flat extracted subcircuit."""
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    ports, resistors, capacitors, devices = None, [], [], []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head[0] == "r":
            if len(words) < 4:
                raise ValueError(f"{path}: short resistor line: {line}")
            value = float(re.sub(r"[a-zA-Z]+$", "", words[3]))
            if value <= 0:
                raise ValueError(f"{path}: resistor of {value} ohm: {line}")
            if value < OPEN_OHM:
                resistors.append((words[1], words[2], value))
        elif head[0] == "c":
            if len(words) < 4:
                raise ValueError(f"{path}: short capacitor line: {line}")
            capacitors.append((words[1], words[2], float(re.sub(r"[a-zA-Z]+$", "", words[3]))))
        elif head[0] == "x":
            nodes = [w for w in words[1:] if "=" not in w]
            devices.append((nodes[-1], nodes[:-1]))
    if ports is None:
        raise ValueError(f"{path}: no .subckt line")
    if not resistors:
        raise ValueError(f"{path}: no resistor, so it is no RC extraction")
    return ports, resistors, capacitors, devices


def resistance(resistors, port, sinks):
    """Ohms from node port to every node of sinks tied together (0 if the port is a sink)."""
    sinks = set(sinks)
    if not sinks:
        raise ValueError(f"no sink node for {port}")
    if port in sinks:
        return 0.0
    index = {}
    for a, b, _ in resistors:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    missing = [n for n in [port, *sinks] if n not in index]
    if missing:
        raise ValueError(f"nodes with no resistor: {missing[:3]}")

    # keep the port's own net, then merge the sinks into one grounded node
    count = len(index)
    ends = np.array([(index[a], index[b]) for a, b, _ in resistors])
    graph = sparse.csr_matrix((np.ones(len(ends)), (ends[:, 0], ends[:, 1])), shape=(count, count))
    _, label = csgraph.connected_components(graph, directed=False)
    net = label == label[index[port]]
    reached = [n for n in sinks if net[index[n]]]
    if len(reached) != len(sinks):
        raise ValueError(f"{port} has no path to {len(sinks) - len(reached)} of its sinks")
    for name in sinks:
        net[index[name]] = False
    ground = int(net.sum())
    node = np.where(net, np.cumsum(net) - 1, -1)
    for name in sinks:
        node[index[name]] = ground
    rows, cols, values = [], [], []
    for a, b, ohm in resistors:
        i, j = node[index[a]], node[index[b]]
        if i < 0 or j < 0 or i == j:
            continue
        g = 1.0 / ohm
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    matrix = sparse.csr_matrix((values, (rows, cols)), shape=(ground + 1, ground + 1))

    # port at 1 V, sink at 0 V
    source = node[index[port]]
    free = np.array([k for k in range(ground) if k != source], dtype=int)
    inner = matrix[free][:, free].tocsc()
    drive = -matrix[free][:, [source]].toarray().ravel()
    full = np.zeros(ground + 1)
    if len(free):
        full[free] = sparse_linalg.spsolve(inner, drive)
    full[source] = 1.0
    current = matrix[[source]].toarray().ravel() @ full
    if not np.isfinite(current) or current <= 0:
        raise ValueError(f"{port} has no path to its sinks")
    return 1.0 / current


def net_of(node):
    """Net of an extracted node: Magic names a net's nodes NET__labelKxtM or NET__labelKxnM."""
    return node.split("__")[0]


def wiring_ff(capacitors, net):
    """Extracted wiring capacitance in fF from every node of net to any other net."""
    return 1e15 * sum(farad for a, b, farad in capacitors if (net_of(a) == net) != (net_of(b) == net))


def group_resistance(resistors, tops, terminals):
    """Ohms from a raised group's cmim top plates, tied together, to its sources and drains."""
    tops = sorted(tops)
    tied = resistors + [(tops[0], other, 1e-9) for other in tops[1:]]
    return resistance(tied, tops[0], terminals)


def own_resistance(resistors, node):
    """Ohms from node to its neighbours with every neighbour held at 0 V: a gate terminal's own poly."""
    conductance = sum(1.0 / ohm for a, b, ohm in resistors if node in (a, b) and a != b)
    if conductance == 0:
        raise ValueError(f"{node} has no resistor")
    return 1.0 / conductance


def bank_terminals(ports, devices):
    """Gate, VSS-group S/D, cmim bottom plate and bulk nodes of each bank, keyed by its line node's number."""
    banks = {}
    local = {}
    for model, nodes in devices:
        if model == "sg13_lv_nmos":
            drain, gate, source, bulk = nodes
            number = int(re.match(r"N(\d+)", gate).group(1))
            bank = banks.setdefault(number, {"gate": set(), "vss": set(), "cmim": set(), "bulk": set(),
                                             "raised": {}, "tops": {}})
            bank["gate"].add(gate)
            bank["bulk"].add(bulk)
            if drain.startswith("VSS") and source.startswith("VSS"):
                bank["vss"] |= {drain, source}
            elif re.match(r"s[lmh]\d+__", drain):
                bank["raised"].setdefault(net_of(drain), set()).update({drain, source})
        elif model == "cap_cmim":
            top, bottom = nodes
            match = re.match(r"s[lmh](\d+)", top)
            if match:
                local.setdefault(int(match.group(1)), []).append((top, bottom))
    for number, plates in local.items():
        banks[number]["cmim"] = {bottom for _, bottom in plates}
        for top, _ in plates:
            banks[number]["tops"].setdefault(net_of(top), set()).add(top)
    if sorted(banks) != list(range(len(banks))) or not banks:
        raise ValueError(f"banks found: {sorted(banks)}")
    return banks


def table(path):
    ports, resistors, capacitors, devices = read_netlist(path)
    rows = []
    for number, bank in sorted(bank_terminals(ports, devices).items()):
        rows.append({
            "bank": f"N{number}",
            "vss_sd": resistance(resistors, "VSS", bank["vss"]),
            "cmim": resistance(resistors, "VSS", bank["cmim"]),
            "bulk": resistance(resistors, "VSS", bank["bulk"]),
            "gate": resistance(resistors, f"N{number}", bank["gate"]),
            "raised": max(group_resistance(resistors, bank["tops"][net], terminals)
                          for net, terminals in bank["raised"].items()),
            "poly": float(np.mean([own_resistance(resistors, gate) for gate in bank["gate"]])),
            "wiring_ff": wiring_ff(capacitors, f"N{number}"),
        })
    return rows


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: net_resistance.py EXTRACTED.spice")
    print(f"{'bank':5} {'vss_sd':>8} {'cmim':>8} {'bulk':>8} {'raised':>8} {'gate':>8} {'poly':>8} {'wiring':>8}")
    print(f"{'':5} {'ohm':>8} {'ohm':>8} {'ohm':>8} {'ohm':>8} {'ohm':>8} {'ohm':>8} {'fF':>8}")
    for row in table(argv[1]):
        print(f"{row['bank']:5} {row['vss_sd']:8.3f} {row['cmim']:8.3f} {row['bulk']:8.3f} {row['raised']:8.3f}"
              f" {row['gate']:8.3f} {row['poly']:8.2f} {row['wiring_ff']:8.2f}")


if __name__ == "__main__":
    main(sys.argv)
