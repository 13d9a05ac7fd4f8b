"""DAC linearity of the control chain, from VCTL per code."""
import numpy as np


def lsb(vctl):
    """End-point step of VCTL over the codes."""
    vctl = np.asarray(vctl, dtype=float)
    return (vctl[-1] - vctl[0]) / (len(vctl) - 1)


def inl_lsb(vctl):
    """Deviation of each code from the straight line through codes 0 and 31, in LSB."""
    vctl = np.asarray(vctl, dtype=float)
    codes = np.arange(len(vctl))
    return (vctl - (vctl[0] + codes * lsb(vctl))) / lsb(vctl)


def inl_best_fit_lsb(vctl):
    """Deviation from the least-squares line, in LSB of that line."""
    vctl = np.asarray(vctl, dtype=float)
    codes = np.arange(len(vctl))
    slope, offset = np.polyfit(codes, vctl, 1)
    return (vctl - (offset + slope * codes)) / slope


def dnl_lsb(vctl):
    """Each code step against the end-point LSB, less one."""
    return np.diff(np.asarray(vctl, dtype=float)) / lsb(vctl) - 1


def largest_magnitude(values):
    return float(np.max(np.abs(values)))
