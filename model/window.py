"""Code window of the control chain against the line's phase curve at 24 GHz, from the model at one corner."""
import argparse
import csv
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from . import cascade
from .bench import Corner, Design, centre_index, centre_s21, print_figure, run_array, run_control, run_coupling
from .design import NODES
from .spice import SimulationError, read_table

MARGIN_V = 0.22
COUPLING_POINTS = 6
CURVE_STEP_V = 0.005


def wide_levels(vctl, levels, low, high, count):
    """Rows of (vctl, vsl, vsm, vsh) from low to high, each with the codes' mean levels."""
    means = np.mean(levels, axis=0)
    return np.array([[v, means[0], means[1], means[2]] for v in np.linspace(low, high, count)])


def fit_error(phase):
    """RMS of the phase per code against its least-squares straight line over the codes."""
    phase = np.asarray(phase, dtype=float)
    codes = np.arange(len(phase))
    slope, offset = np.polyfit(codes, phase, 1)
    return float(np.sqrt(np.mean((phase - (offset + slope * codes)) ** 2)))


def step_error(phase):
    """Largest |step / mean step - 1| over the code steps, mean step from the end codes."""
    phase = np.asarray(phase, dtype=float)
    mean = (phase[-1] - phase[0]) / (len(phase) - 1)
    return float(np.max(np.abs(np.diff(phase) / mean - 1)))


def write_rows(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def run(corner, structure):
    levels, f, tap, block = run_control(corner)
    vctl = levels[:, 0]
    low = max(float(vctl.min()) - MARGIN_V, 0.05)
    high = min(float(vctl.max()) + MARGIN_V, corner.vdd - 0.05)

    # group sweeps over a wide window, coupling at a few points across it
    span = wide_levels(vctl, levels[:, 1:], low, high, 2)
    array, _ = run_array(corner, span, structure.counts, with_codes=False, name="window_array")
    points = wide_levels(vctl, levels[:, 1:], low - 0.05, high + 0.05, COUPLING_POINTS)
    coupling = run_coupling(corner, points, codes=range(COUPLING_POINTS), name="window_coupling")

    def lag(values):
        s21 = [centre_s21(structure, f, array, coupling, np.full(NODES, v), tap, block) for v in values]
        return -np.degrees(np.unwrap(np.angle(s21)))

    curve_v = np.arange(low, high + 1e-9, CURVE_STEP_V)
    curve = lag(curve_v)
    codes = lag(vctl)
    reference = codes[0]
    write_rows(os.path.join(corner.folder, "window_curve.csv"), ["vctl_v", "phase_deg"],
               [[f"{v:.4f}", f"{p - reference:.4f}"] for v, p in zip(curve_v, curve)])
    write_rows(os.path.join(corner.folder, "window_codes.csv"), ["code", "vctl_v", "phase_deg"],
               [[k, f"{v:.5f}", f"{p - reference:.4f}"] for k, (v, p) in enumerate(zip(vctl, codes))])
    with open(os.path.join(corner.folder, "window_corner.txt"), "w") as handle:
        handle.write(f"{corner.name} {corner.process} {corner.vdd:g} {corner.temp:g}\n")

    phase = codes - reference
    print(f"# model of the extracted array at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
          f"node admittances from the bias-group sweeps at the codes' mean levels")
    print_figure("phase_range_deg", cascade.phase_range(phase))
    print_figure("phase_rms_error_deg", fit_error(phase))
    print_figure("phase_dnl_lsb", step_error(phase))
    print_figure("vctl_code0_v", vctl[0])
    print_figure("vctl_code31_v", vctl[-1])
    times = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in corner.timings.items())
    print(f"# run times: {times}")


def read_run(folder):
    def table(name):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: no such file")
        with open(path) as handle:
            rows = list(csv.reader(handle))[1:]
        if not rows:
            raise SimulationError(f"{path}: no data")
        try:
            return np.array([[float(x) for x in row] for row in rows])
        except ValueError:
            raise SimulationError(f"{path}: not a number")

    path = os.path.join(folder, "window_corner.txt")
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no such file")
    with open(path) as handle:
        name = handle.read().split()[0]
    return name, table("window_curve.csv"), table("window_codes.csv")


def read_levels(folder):
    """VCTL per code from a control deck's ctrl_levels.txt (a model or model_dac run folder)."""
    levels = read_table(os.path.join(folder, "ctrl_levels.txt"), 5, rows=32)
    if not np.array_equal(levels[:, 0], np.arange(32)):
        raise SimulationError(f"{folder}: codes out of order in ctrl_levels.txt")
    return levels[:, 1]


def place(curve, vctl):
    """Phase per code on a corner's curve, for VCTL per code from another control chain."""
    if vctl.min() < curve[0, 0] or vctl.max() > curve[-1, 0]:
        raise SimulationError(f"VCTL {vctl.min():.3f} to {vctl.max():.3f} V runs off the curve's "
                              f"{curve[0, 0]:.3f} to {curve[-1, 0]:.3f} V")
    phase = CubicSpline(curve[:, 0], curve[:, 1])(vctl)
    return np.column_stack([np.arange(len(vctl)), vctl, phase - phase[0]])


def plot(folders, png, label, levels=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if levels and len(levels) != len(folders):
        raise SimulationError("give one --levels folder for each run folder")
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    for index, folder in enumerate(folders):
        name, curve, codes = read_run(folder)
        if levels:
            codes = place(curve, read_levels(levels[index]))
            curve = curve.copy()
            curve[:, 1] -= CubicSpline(curve[:, 0], curve[:, 1])(codes[0, 1])
        phase = codes[:, 2]
        print(f"{name}: VCTL {codes[0, 1]:.3f} to {codes[-1, 1]:.3f} V, range {cascade.phase_range(phase):.1f} deg, "
              f"RMS error {fit_error(phase):.2f} deg, DNL {step_error(phase):.2f}")
        line, = axis.plot(curve[:, 0], curve[:, 1], linewidth=1.2, label=name)
        axis.plot(codes[:, 1], codes[:, 2], "o", markersize=2.5, color=line.get_color())
        bottom = 0.02 + 0.035 * index
        axis.axvspan(codes[0, 1], codes[-1, 1], ymin=bottom, ymax=bottom + 0.025, color=line.get_color(), alpha=0.7)
    axis.set_xlabel("VCTL (V)")
    axis.set_ylabel("phase lag behind code 0 at 24 GHz (deg)")
    axis.set_title(f"Phase against VCTL, dots at codes 0 to 31, bars the code windows ({label})", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", nargs="+", metavar="RUN", help="plot the curves of these run folders")
    parser.add_argument("--png", default="doc/window.png")
    parser.add_argument("--levels", nargs="+", metavar="RUN",
                        help="with --plot, VCTL per code from these control-deck run folders, one a curve")
    parser.add_argument("--label", default="model, RC array")
    args = parser.parse_args(argv)
    try:
        if args.plot:
            plot(args.plot, args.png, args.label, args.levels)
        else:
            run(Corner(), Design())
    except SimulationError as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
