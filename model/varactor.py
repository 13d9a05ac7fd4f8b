"""Node admittances of the varactor array from its bias-group sweeps."""
import numpy as np
from scipy.interpolate import CubicSpline

from .design import GROUPS, LEVELS
from .spice import SimulationError


def over_band(values, sampled, band, axis):
    """Admittances measured at the frequencies `sampled`, interpolated to `band` along `axis` by a cubic spline."""
    sampled, band = np.asarray(sampled, dtype=float), np.asarray(band, dtype=float)
    if np.any(np.diff(sampled) <= 0):
        raise SimulationError("array frequencies do not rise")
    if band[0] < sampled[0] * (1 - 1e-9) or band[-1] > sampled[-1] * (1 + 1e-9):
        raise SimulationError(f"band {band[0]:g} to {band[-1]:g} Hz outside the measured "
                              f"{sampled[0]:g} to {sampled[-1]:g} Hz")
    return CubicSpline(sampled, values, axis=axis)(band)


def sweep_grid(vctl, margin=0.06, step=0.04):
    """VCTL points of the group sweeps: the code range and a margin each side, in even steps."""
    low, high = float(np.min(vctl)) - margin, float(np.max(vctl)) + margin
    count = int(np.ceil((high - low) / step)) + 1
    return low + step * np.arange(count)


def sweep_points(grid, levels):
    """(vctl, vsl, vsm, vsh) of the four sweeps: every level on VSS, then all three on VSL, on VSM, on VSH."""
    settings = [0.0] + [levels[name] for name in LEVELS]
    return [(v, s, s, s) for s in settings for v in grid]


def code_points(control):
    """(vctl, vsl, vsm, vsh) of each code as the control chain sets them."""
    return [tuple(row) for row in control]


def vss_finger_admittance(all_low, counts):
    """Admittance of one finger on VSS at each node, from the sweep with every level on VSS.

    The raised fingers then sit at 0 V behind their bypass, so every finger of a node is taken alike.
    """
    totals = np.array([sum(node.values()) for node in counts], dtype=float)
    return all_low / totals


def raised_finger_admittance(raised, vss_finger, counts):
    """Admittance of one raised finger at each node, from the sweep with all three levels on one group's level."""
    on_vss = np.array([node["VSS"] for node in counts], dtype=float)
    lifted = np.array([sum(node[name] for name in LEVELS) for node in counts], dtype=float)
    return (raised - on_vss * vss_finger) / lifted


class ArrayModel:
    """Per-finger admittance y_i,g(VCTL, f) of each node i and group g, and their sum at a code.

    sweeps has shape (4, points, frequencies, nodes): the all-VSS sweep, then the VSL, VSM and VSH sweeps.
    """

    def __init__(self, grid, sweeps, counts):
        sweeps = np.asarray(sweeps)
        if sweeps.shape[0] != len(GROUPS) or sweeps.shape[1] != len(grid):
            raise SimulationError(f"array sweeps of shape {sweeps.shape} for {len(grid)} VCTL points")
        self.grid = np.asarray(grid)
        self.counts = counts
        vss = vss_finger_admittance(sweeps[0], counts)
        self.fingers = {"VSS": vss}
        for g, name in enumerate(LEVELS, 1):
            self.fingers[name] = raised_finger_admittance(sweeps[g], vss, counts)
        self.splines = {name: CubicSpline(self.grid, y, axis=0) for name, y in self.fingers.items()}

    def finger_admittance(self, group, vctl):
        if np.any(np.asarray(vctl) < self.grid[0] - 1e-9) or np.any(np.asarray(vctl) > self.grid[-1] + 1e-9):
            raise SimulationError(f"VCTL {vctl} outside the swept {self.grid[0]:.3f} to {self.grid[-1]:.3f} V")
        return self.splines[group](vctl)

    def node_admittance(self, vctl):
        """Admittance of every node over frequency, shape (frequencies, nodes); vctl is one value or one a node."""
        vctl = np.broadcast_to(np.asarray(vctl, dtype=float), (len(self.counts),))
        total = 0
        for group in GROUPS:
            count = np.array([node[group] for node in self.counts], dtype=float)
            per_node = np.stack([self.finger_admittance(group, v)[:, i] for i, v in enumerate(vctl)], -1)
            total = total + count * per_node
        return total


def coupling_matrix(y):
    """The part of the admittance matrix that driving every node in phase does not see: Y - diag(row sums).

    Its rows sum to zero, so diag(in-phase admittances) + coupling gives back the whole matrix.
    """
    y = np.asarray(y)
    rows = y.sum(-1)
    return y - rows[..., :, None] * np.eye(y.shape[-1])


class Coupling:
    """Coupling between the nodes through the shared VSS plane, over VCTL, from matrices measured at a few codes."""

    def __init__(self, vctl, matrices):
        vctl = np.asarray(vctl, dtype=float)
        if np.any(np.diff(vctl) <= 0):
            raise SimulationError(f"coupling points at VCTL {vctl} do not rise")
        self.spline = CubicSpline(vctl, coupling_matrix(matrices), axis=0)

    def matrix(self, vctl):
        """Shape (frequencies, nodes, nodes) at one VCTL."""
        return self.spline(float(vctl))


def whole_matrix(node_y, coupling):
    """The array's admittance matrix from the in-phase node admittances (frequencies by nodes) and the coupling."""
    node_y = np.asarray(node_y)
    return node_y[..., :, None] * np.eye(node_y.shape[-1]) + coupling
