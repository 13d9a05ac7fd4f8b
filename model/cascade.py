"""Lossy ABCD cascade of the line, its DC blocks and the detector tap, and the figures taken from it."""
import numpy as np
import skrf

Z0 = 50.0


def omega(f):
    return 2 * np.pi * np.asarray(f, dtype=float)


def series_abcd(z):
    z = np.atleast_1d(np.asarray(z, dtype=complex))
    one = np.ones_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([0 * one, one], -1)], -2)


def shunt_abcd(y):
    y = np.atleast_1d(np.asarray(y, dtype=complex))
    one = np.ones_like(y)
    return np.stack([np.stack([one, 0 * one], -1), np.stack([y, one], -1)], -2)


def inductor_abcd(inductance, f, q, f_ref):
    """Series L with the constant R = 2 pi f_ref L / Q of the lumped inductor."""
    return series_abcd(1j * omega(f) * inductance + 2 * np.pi * f_ref * inductance / q)


def capacitor_admittance(capacitance, f):
    return 1j * omega(f) * capacitance


def y_to_abcd(y11, y12, y21, y22):
    """ABCD of a two-port from its admittance parameters."""
    det = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22 / y21, -1 / y21], -1), np.stack([-det / y21, -y11 / y21], -1)], -2)


def reversed_abcd(abcd):
    """The same two-port turned end for end."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    det = a * d - b * c
    return np.stack([np.stack([d, b], -1), np.stack([c, a], -1)], -2) / det[..., None, None]


def cascade(matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = total @ matrix
    return total


def line_abcd(f, inductances, node_admittances, q, f_ref, block_in=None, block_out=None, tap=None):
    """RFIN to RFOUT: DC block, shunt node N0, inductor, ... node N11, DC block, detector tap on RFOUT.

    node_admittances holds one admittance array over f for each node; block_in and block_out are the
    DC blocks' ABCD from port to line, and tap the detector's input admittance.
    """
    parts = []
    if block_in is not None:
        parts.append(block_in)
    for i, admittance in enumerate(node_admittances):
        parts.append(shunt_abcd(admittance))
        if i < len(inductances):
            parts.append(inductor_abcd(inductances[i], f, q, f_ref))
    if block_out is not None:
        parts.append(reversed_abcd(block_out))
    if tap is not None:
        parts.append(shunt_abcd(tap))
    return cascade(parts)


def inductor_impedance(inductance, f, q, f_ref):
    return 1j * omega(f) * inductance + 2 * np.pi * f_ref * inductance / q


def stamp_two_port(nodal, first, second, y):
    """Add a two-port's admittance parameters y (frequencies by 2 by 2) between two nodes."""
    index = np.array([first, second])
    nodal[:, index[:, None], index[None, :]] += y


def line_nodal(f, inductances, array_y, q, f_ref, block, tap):
    """Nodal admittance matrix of the line over f, nodes RFIN, N0 to N11, RFOUT.

    array_y is the array's admittance matrix (frequencies by nodes by nodes) with the routes on its diagonal,
    block the DC block's admittance parameters with its port side first, and tap the detector's input admittance.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    nodes = array_y.shape[-1]
    rfin, rfout = 0, nodes + 1
    nodal = np.zeros((len(f), nodes + 2, nodes + 2), dtype=complex)
    nodal[:, 1:rfout, 1:rfout] += array_y

    # series inductors between neighbouring nodes
    for i, inductance in enumerate(inductances):
        y = 1 / inductor_impedance(inductance, f, q, f_ref)
        stamp_two_port(nodal, 1 + i, 2 + i, np.stack([np.stack([y, -y], -1), np.stack([-y, y], -1)], -2))

    # DC blocks, port side outwards, and the tap on RFOUT
    stamp_two_port(nodal, rfin, 1, block)
    stamp_two_port(nodal, rfout, nodes, block)
    nodal[:, rfout, rfout] += tap
    return nodal


def port_admittance(nodal, ports):
    """Kron reduction: Y_pp - Y_pi Y_ii^-1 Y_ip, the inner nodes eliminated."""
    inner = [i for i in range(nodal.shape[-1]) if i not in ports]
    ports = np.array(ports)
    inner = np.array(inner)
    ypp = nodal[:, ports[:, None], ports[None, :]]
    ypi = nodal[:, ports[:, None], inner[None, :]]
    yip = nodal[:, inner[:, None], ports[None, :]]
    yii = nodal[:, inner[:, None], inner[None, :]]
    return ypp - ypi @ np.linalg.solve(yii, yip)


def y_to_s(y, z0=Z0):
    """S = (1 - z0 Y)(1 + z0 Y)^-1 for the same real reference at every port."""
    unit = np.eye(y.shape[-1])
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def line_s(f, inductances, array_y, q, f_ref, block, tap, z0=Z0):
    """S-parameters of the line from RFIN to RFOUT, the array given as its whole admittance matrix."""
    nodal = line_nodal(f, inductances, array_y, q, f_ref, block, tap)
    return y_to_s(port_admittance(nodal, [0, nodal.shape[-1] - 1]), z0)


def s_parameters(abcd, z0=Z0):
    return skrf.network.a2s(np.asarray(abcd, dtype=complex), z0)


def network(f, abcd, z0=Z0):
    return skrf.Network(frequency=skrf.Frequency.from_f(np.atleast_1d(f), unit="hz"), s=s_parameters(abcd, z0), z0=z0)


def relative_phase(s21):
    """Phase of S21 over codes in degrees, unwrapped, as the lag behind code 0 (rises with the code)."""
    phase = np.degrees(np.unwrap(np.angle(np.asarray(s21))))
    return phase[0] - phase


def phase_error_max(model_phase, circuit_phase):
    return float(np.max(np.abs(np.asarray(model_phase) - np.asarray(circuit_phase))))


def phase_range(phase):
    return float(phase[-1] - phase[0])


def insertion_loss_mean(s21):
    return float(np.mean(-20 * np.log10(np.abs(s21))))


def reflection_max_db(s11):
    return float(20 * np.log10(np.max(np.abs(s11))))
