"""Line values and varactor finger counts, read from the netlists that the macro is built from."""
import os
import re

from .spice import SimulationError

NODES = 12
LEVELS = ("VSL", "VSM", "VSH")
GROUPS = ("VSS",) + LEVELS
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DesignError(SimulationError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise DesignError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def _read(path):
    if not os.path.isfile(path):
        raise DesignError(f"{path}: no such file")
    with open(path) as handle:
        return [line.split("*")[0].strip() if line.lstrip().startswith("*") else line.strip() for line in handle]


def line_cells(path):
    """Spiral and route inductance of each cell in line order, from the tamps_ind instances x1 to x11 of tamps_line."""
    cells = {}
    for line in _read(path):
        match = re.fullmatch(r"x(\d+)\s+n(\d+)\s+n(\d+)\s+tamps_ind\s+l=(\S+)(?:\s+lr=(\S+))?", line,
                             re.IGNORECASE)
        if match:
            index, left, right = (int(match.group(k)) for k in (1, 2, 3))
            if right != left + 1 or index != right:
                raise DesignError(f"{path}: inductor x{index} on n{left} n{right} is out of line order")
            cells[index] = (spice_number(match.group(4)), spice_number(match.group(5) or "0"))
    if sorted(cells) != list(range(1, NODES)):
        raise DesignError(f"{path}: inductors {sorted(cells)} found, expected 1 to {NODES - 1}")
    return [cells[k] for k in range(1, NODES)]


def line_inductances(path):
    """Series inductance of each cell (spiral and routes) in line order."""
    return [spiral + route for spiral, route in line_cells(path)]


def route_caps(path):
    """Route capacitance from each line node to VSS."""
    caps = {}
    for line in _read(path):
        match = re.fullmatch(r"croute(\d+)\s+n(\d+)\s+VSS\s+(\S+)", line, re.IGNORECASE)
        if match:
            caps[int(match.group(2))] = spice_number(match.group(3))
    if sorted(caps) != list(range(NODES)):
        raise DesignError(f"{path}: route caps on nodes {sorted(caps)}, expected 0 to {NODES - 1}")
    return [caps[k] for k in range(NODES)]


def inductor_loss(path):
    """Q and its reference frequency from the series resistor R = 2 pi f_ref L / Q of tamps_ind."""
    for line in _read(path):
        match = re.fullmatch(r"R\w*\s+\S+\s+\S+\s+\{2\*3\.14159\d*\*(\S+?)\*(?:l|\(l\+lr\))/(\S+?)\}", line,
                             re.IGNORECASE)
        if match:
            return spice_number(match.group(2)), spice_number(match.group(1))
    raise DesignError(f"{path}: no series resistor of the form 2*pi*f*l/Q")


def finger_counts(path):
    """Varactor fingers per line node and bias group, from the schematic netlist of tamps_var.

    A finger's group follows its source/drain net: VSS, or a net fed from VSL, VSM or VSH through an rppd.
    """
    lines = _read(path)
    feeds = {}
    for line in lines:
        words = line.split()
        if len(words) >= 5 and words[0].upper().startswith("X") and words[4] == "rppd" and words[1] in LEVELS:
            feeds[words[2]] = words[1]
    counts = [{group: 0 for group in GROUPS} for _ in range(NODES)]
    total = 0
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[5] != "sg13_lv_nmos" or not words[0].upper().startswith("X"):
            continue
        drain, gate, source = words[1], words[2], words[3]
        match = re.fullmatch(r"N(\d+)", gate)
        if not match or drain != source:
            raise DesignError(f"{path}: '{words[0]}' is not a varactor finger on a line node")
        group = "VSS" if drain == "VSS" else feeds.get(drain)
        if group is None:
            raise DesignError(f"{path}: '{words[0]}' has source/drain on '{drain}', fed from no level")
        counts[int(match.group(1))][group] += 1
        total += 1
    if total == 0 or any(sum(node.values()) == 0 for node in counts):
        raise DesignError(f"{path}: a line node without fingers")
    return counts


def bias_resistor(path):
    """Width and length of R_b, the rppd from VCTL to node N0."""
    for line in _read(path):
        words = line.split()
        if len(words) >= 5 and words[1] == "VCTL" and words[2] == "N0" and words[4] == "rppd":
            values = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            return values["w"], values["l"]
    raise DesignError(f"{path}: no rppd from VCTL to N0")
