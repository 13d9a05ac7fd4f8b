"""Phase jitter estimated from the .noise run of the control node (ngspice has no periodic noise analysis)."""
import numpy as np

BOLTZMANN = 1.380649e-23


def thermal_density(resistance, temp_c):
    """4kTR, in V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * resistance


def rc_corner(resistance, capacitance):
    return 1 / (2 * np.pi * resistance * capacitance)


def filtered_thermal_rms(resistance, capacitance, temp_c, band):
    """R_b noise on a line node: 4kTR through the R_b C_node low-pass, integrated over the band."""
    corner = rc_corner(resistance, capacitance)
    low, high = band
    return np.sqrt(thermal_density(resistance, temp_c) * corner * (np.arctan(high / corner) - np.arctan(low / corner)))


def interpolate_codes(codes, values, count=32):
    """Values at the codes run, spread to every code by straight lines."""
    return np.interp(np.arange(count), codes, values)


def jitter_deg(common_slope, common_rms, node_slopes, node_rms):
    """RMS phase from the noise that every node shares (through VCTL) and each node's own R_b noise.

    common_slope is d phase / d VCTL; node_slopes holds d phase / d V_i of each node alone (deg/V).
    """
    own = np.sum((np.asarray(node_slopes) * np.asarray(node_rms)) ** 2, axis=-1)
    return np.sqrt((np.asarray(common_slope) * np.asarray(common_rms)) ** 2 + own)
