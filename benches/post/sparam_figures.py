"""Figures of the S-parameter sweep over codes: wrdata rows (frequency, code, S11, S21, S22 as re/im) and VCTL per code."""
import argparse
import math
import os
import sys

import numpy as np

CODES = 32
F_CENTRE = 24e9
COLUMNS = 8


class InputError(Exception):
    pass


def read_sweep(path):
    """Rows of frequency, code and complex S11, S21, S22 from one or more appended wrdata blocks."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0] == "frequency":
                continue
            if len(words) != COLUMNS:
                raise InputError(f"{path}:{number}: {len(words)} columns, expected {COLUMNS}")
            try:
                values = [float(w) for w in words]
            except ValueError:
                raise InputError(f"{path}:{number}: not a number")
            if not all(math.isfinite(v) for v in values):
                raise InputError(f"{path}:{number}: not finite")
            rows.append(values)
    if not rows:
        raise InputError(f"{path}: no data")
    data = np.array(rows)
    freq = data[:, 0]
    code = np.rint(data[:, 1]).astype(int)
    s11 = data[:, 2] + 1j * data[:, 3]
    s21 = data[:, 4] + 1j * data[:, 5]
    return freq, code, s11, s21


def arrange(freq, code, values):
    """Code by frequency array; every code must cover the same frequencies."""
    codes = sorted(set(code.tolist()))
    if codes != list(range(CODES)):
        raise InputError(f"codes {codes[:3]}...{codes[-3:]} found, expected 0 to {CODES - 1}")
    grid = np.sort(freq[code == 0])
    table = np.empty((CODES, len(grid)), dtype=complex)
    for k in range(CODES):
        pick = code == k
        order = np.argsort(freq[pick])
        if len(order) != len(grid) or not np.allclose(freq[pick][order], grid, rtol=0, atol=1e3):
            raise InputError(f"code {k} has a different frequency set")
        table[k] = values[pick][order]
    return grid, table


def read_control(path):
    """VCTL in volts for codes 0 to 31, one 'code volts' line each."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    levels = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                code, volts = int(words[0]), float(words[1])
            except (ValueError, IndexError):
                raise InputError(f"{path}:{number}: expected 'code volts'")
            if len(words) != 2 or not math.isfinite(volts):
                raise InputError(f"{path}:{number}: expected 'code volts'")
            levels[code] = volts
    if sorted(levels) != list(range(CODES)):
        raise InputError(f"{path}: codes 0 to {CODES - 1} expected")
    control = np.array([levels[k] for k in range(CODES)])
    if np.any(np.abs(np.diff(control)) < 1e-6):
        raise InputError(f"{path}: control level does not move between two codes")
    return control


def fit_error(shift):
    """RMS of the relative phase per code against its least-squares straight line over the codes."""
    codes = np.arange(len(shift))
    slope, offset = np.polyfit(codes, shift, 1)
    return float(np.sqrt(np.mean((shift - (offset + slope * codes)) ** 2)))


def step_error(shift):
    """Largest |step / mean step - 1|, with the mean step taken from the end codes."""
    mean = (shift[-1] - shift[0]) / (len(shift) - 1)
    if mean == 0:
        raise InputError("codes 0 and 31 give the same phase")
    return float(np.max(np.abs(np.diff(shift) / mean - 1)))


def figures(grid, s11, s21, control):
    centre = np.argmin(np.abs(grid - F_CENTRE))
    if abs(grid[centre] - F_CENTRE) > 1e6:
        raise InputError("no point at 24 GHz")
    phase = np.degrees(np.unwrap(np.angle(s21[:, centre])))
    shift = phase[0] - phase
    steps = np.diff(shift)
    return {
        "phase_range_deg": float(shift[-1]),
        "s11_max_db": float(20 * np.log10(np.abs(s11).max())),
        "il_mean_db": float(np.mean(-20 * np.log10(np.abs(s21[:, centre])))),
        "phase_reversals": int(np.sum(steps <= 0)),
        "slope_max_deg_per_mv": float(np.max(steps / np.abs(np.diff(control) * 1e3))),
        "phase_rms_error_deg": fit_error(shift),
        "phase_dnl_lsb": step_error(shift),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", nargs="?", help="wrdata file (default: sparam_sp.txt in $SIGNOFF_DIR)")
    parser.add_argument("--control", help="VCTL per code (default: sparam_vctl.txt beside the sweep)")
    args = parser.parse_args(argv)
    path = args.path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sparam_sp.txt")
    control_path = args.control or os.path.join(os.path.dirname(path), "sparam_vctl.txt")
    try:
        freq, code, s11, s21 = read_sweep(path)
        grid, s11_table = arrange(freq, code, s11)
        _, s21_table = arrange(freq, code, s21)
        control = read_control(control_path)
        result = figures(grid, s11_table, s21_table, control)
    except InputError as error:
        print(f"sparam_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
