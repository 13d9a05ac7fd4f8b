"""Command bench `model`: block runs at the signoff corner, the lossy ABCD cascade, and its agreement with the
transistors of the whole macro at 24 GHz."""
import argparse
import os
import sys
import time

import numpy as np

from . import cascade, control, decks, design, noise
from .spice import SimulationError, complex_columns, read_table, run_deck, split_points
from .varactor import (ArrayModel, Coupling, code_points, over_band, sweep_grid, sweep_points,
                       whole_matrix)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = decks.CODES
NODES = decks.NODES
F_CENTRE = 24e9
NOISE_CODES = (0, 8, 16, 24, 31)
COUPLING_CODES = (0, 8, 16, 24, 31)
LOAD_CHECK_CODES = (0, 31)
NOISE_BAND = (1e3, 10e6)
STEP_V = 2e-3
LOAD_SHIFT_MAX = 0.2e-3


class Corner:
    """Where and at what the bench runs, from signoff's environment."""

    def __init__(self):
        try:
            self.folder = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set; the bench runs under signoff")
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.process = os.environ.get("SIGNOFF_PROCESS", "")
        self.timings = {}
        self.cpu = {}


class Design:
    def __init__(self, root=ROOT):
        line = os.path.join(root, "spice", "tamps_line.spice")
        array = os.path.join(root, "build", "netlist", "tamps_var.spice")
        self.inductances = design.line_inductances(line)
        self.routes = np.array(design.route_caps(line))
        self.q, self.f_ref = design.inductor_loss(os.path.join(root, "spice", "tamps_ind.spice"))
        self.counts = design.finger_counts(array)
        self.resistor = design.bias_resistor(array)


def band_frequencies():
    return np.linspace(decks.BAND[0], decks.BAND[1], decks.BAND_POINTS)


def array_frequencies():
    return np.linspace(decks.BAND[0], decks.BAND[1], decks.ARRAY_POINTS)


def centre_index(f):
    index = int(np.argmin(np.abs(f - F_CENTRE)))
    if abs(f[index] - F_CENTRE) > 1e6:
        raise SimulationError("no frequency point at 24 GHz")
    return index


# control chain, detector tap, DC block

def run_control(corner):
    path = decks.write(corner.folder, "model_ctrl.sp",
                       decks.control_deck(corner.header, corner.netlist, ROOT, corner.vdd))
    run_deck(path, corner.timings, corner.cpu)
    levels = read_table(os.path.join(corner.folder, "ctrl_levels.txt"), 5, rows=CODES)
    if not np.array_equal(levels[:, 0], np.arange(CODES)):
        raise SimulationError("ctrl_levels.txt: codes out of order")
    table = read_table(os.path.join(corner.folder, "ctrl_ac.txt"), 11, rows=decks.BAND_POINTS, header="frequency")
    f = table[:, 0]
    if not np.allclose(f, band_frequencies(), rtol=1e-9):
        raise SimulationError("ctrl_ac.txt: frequencies differ from the band asked for")
    currents = complex_columns(table, 1)
    tap = -currents[:, 0]
    y11, y21, y12, y22 = -currents[:, 1], -currents[:, 2], -currents[:, 3], -currents[:, 4]
    block = np.stack([np.stack([y11, y12], -1), np.stack([y21, y22], -1)], -2)
    return levels[:, 1:], f, tap, block


def chain_bias(corner, levels):
    """VCTL and the levels per code with the detector's PDI, PDB, IB_DET and VDET, from the control deck's ops."""
    detector = read_table(os.path.join(corner.folder, "ctrl_bias.txt"), 5, rows=CODES)
    if not np.array_equal(detector[:, 0], np.arange(CODES)):
        raise SimulationError("ctrl_bias.txt: codes out of order")
    return np.hstack([levels, detector[:, 1:]])


def level_means(levels):
    return {"VSL": float(np.mean(levels[:, 1])), "VSM": float(np.mean(levels[:, 2])),
            "VSH": float(np.mean(levels[:, 3]))}


# varactor array

def run_array(corner, levels, counts, with_codes=True, with_sweeps=True, name="array"):
    """Group sweeps and each code at its own levels; returns the group model and the per-code admittances."""
    grid = sweep_grid(levels[:, 0]) if with_sweeps else np.array([])
    points = sweep_points(grid, level_means(levels))
    if with_codes:
        points += code_points(levels)
    path = decks.write(corner.folder, f"model_{name}.sp", decks.array_deck(corner.header, corner.netlist, points,
                                                                            out=name))
    run_deck(path, corner.timings, corner.cpu)
    table = read_table(os.path.join(corner.folder, f"{name}_y.txt"), 2 + 2 * NODES,
                       rows=len(points) * decks.ARRAY_POINTS, header="frequency")
    blocks = split_points(table, len(points), array_frequencies())
    sampled = -complex_columns(blocks.reshape(-1, blocks.shape[-1]), 2).reshape(len(points), decks.ARRAY_POINTS,
                                                                                 NODES)
    admittance = over_band(sampled, array_frequencies(), band_frequencies(), axis=1)
    own = admittance[4 * len(grid):] if with_codes else None
    if not with_sweeps:
        return None, own
    sweeps = admittance[:4 * len(grid)].reshape(4, len(grid), decks.BAND_POINTS, NODES)
    return ArrayModel(grid, sweeps, counts), own


def run_coupling(corner, levels, codes=COUPLING_CODES, name="coupling"):
    """Whole admittance matrix of the array at some codes' own levels, for the coupling between nodes."""
    points = code_points(levels[list(codes)])
    path = decks.write(corner.folder, f"model_{name}.sp", decks.coupling_deck(corner.header, corner.netlist, points,
                                                                              out=name))
    run_deck(path, corner.timings, corner.cpu)
    table = read_table(os.path.join(corner.folder, f"{name}_y.txt"), 3 + 2 * NODES,
                       rows=len(points) * NODES * decks.ARRAY_POINTS, header="frequency")
    matrices = np.zeros((len(points), decks.ARRAY_POINTS, NODES, NODES), dtype=complex)
    for port in range(NODES):
        rows = table[np.rint(table[:, 2]) == port]
        blocks = split_points(np.delete(rows, 2, axis=1), len(points), array_frequencies())
        matrices[:, :, :, port] = -complex_columns(blocks.reshape(-1, blocks.shape[-1]), 2).reshape(
            len(points), decks.ARRAY_POINTS, NODES)
    return Coupling(levels[list(codes), 0], over_band(matrices, array_frequencies(), band_frequencies(), axis=1))


# whole macro

def read_centre_s(path):
    """S11, S21 and S22 a code at 24 GHz from a wrdata file of the macro or line deck."""
    table = read_table(path, 8, rows=CODES, header="frequency")
    if not np.array_equal(np.rint(table[:, 1]), np.arange(CODES)) or not np.allclose(table[:, 0], F_CENTRE):
        raise SimulationError(f"{path}: codes or frequency out of order")
    s = complex_columns(table, 2)
    return s[:, 0], s[:, 1], s[:, 2]


def run_macro(corner, bias=None):
    """The macro's transistors at 24 GHz: the RF path biased from the control chain's op at each code.

    bias is what chain_bias gives; without it the control deck runs first.
    """
    if bias is None:
        bias = chain_bias(corner, run_control(corner)[0])
    path = decks.write(corner.folder, "model_macro.sp",
                       decks.line_deck(corner.header, corner.netlist, ROOT, corner.vdd, bias, f=F_CENTRE))
    run_deck(path, corner.timings, corner.cpu)
    return read_centre_s(os.path.join(corner.folder, "line_sp.txt"))


def run_whole_macro(corner):
    """The whole macro with its sequencer in one circuit, each code's op solved with the line on; 25 to 60 s a
    code, so it only checks the split that run_macro makes."""
    path = decks.write(corner.folder, "model_whole.sp",
                       decks.macro_deck(corner.header, corner.netlist, ROOT, corner.vdd))
    run_deck(path, corner.timings, corner.cpu)
    return read_centre_s(os.path.join(corner.folder, "macro_sp.txt"))


def split_differences(whole, split):
    """Largest differences of S21 phase (deg) and magnitude (dB) and of S11 (dB) between two runs of the macro."""
    (whole_s11, whole_s21), (split_s11, split_s21) = [(np.asarray(run[0]), np.asarray(run[1]))
                                                      for run in (whole, split)]
    if whole_s21.shape != split_s21.shape or whole_s11.shape != split_s11.shape:
        raise SimulationError("the two runs of the macro hold different codes")
    phase = np.degrees(np.angle(split_s21 / whole_s21))
    return {"s21_phase_diff_max_deg": float(np.max(np.abs(phase))),
            "s21_db_diff_max": float(np.max(np.abs(20 * np.log10(np.abs(split_s21) / np.abs(whole_s21))))),
            "s11_db_diff_max": float(np.max(np.abs(20 * np.log10(np.abs(split_s11) / np.abs(whole_s11)))))}


# noise

def run_noise(corner, resistor):
    path = decks.write(corner.folder, "model_noise.sp",
                       decks.noise_deck(corner.header, corner.netlist, ROOT, corner.vdd, NOISE_CODES, NOISE_BAND,
                                        resistor, LOAD_CHECK_CODES))
    run_deck(path, corner.timings, corner.cpu)
    vctl = read_table(os.path.join(corner.folder, "noise_vctl.txt"), 2, rows=len(NOISE_CODES))
    if not np.array_equal(vctl[:, 0], NOISE_CODES) or np.any(vctl[:, 1] <= 0):
        raise SimulationError("noise_vctl.txt: codes out of order or a noise total that is not positive")
    loaded = read_table(os.path.join(corner.folder, "noise_levels.txt"), 5, rows=len(LOAD_CHECK_CODES))
    if not np.array_equal(loaded[:, 0], LOAD_CHECK_CODES):
        raise SimulationError("noise_levels.txt: codes out of order")
    rppd = read_table(os.path.join(corner.folder, "noise_rppd.txt"), 2, rows=1)
    resistance, density = rppd[0]
    return vctl[:, 1], loaded[:, 1:], resistance, density


# cascade

def array_matrix(structure, f, node_y, coupled):
    """The array's admittance matrix with the routes, from in-phase node admittances (frequencies by nodes) and
    the coupling matrix on the same frequencies."""
    routes = cascade.capacitor_admittance(structure.routes[None, :], np.asarray(f)[:, None])
    return whole_matrix(node_y + routes, coupled)


def model_line(structure, f, node_y, coupled, tap, block):
    """S over frequency for one set of node admittances."""
    y = array_matrix(structure, f, node_y, coupled)
    return cascade.line_s(f, structure.inductances, y, structure.q, structure.f_ref, block, tap)


def model_s(structure, f, per_code_y, coupling, vctl, tap, block):
    return np.array([model_line(structure, f, y, coupling.matrix(v), tap, block) for y, v in zip(per_code_y, vctl)])


def centre_s21(structure, f, array, coupling, vctl_nodes, tap, block):
    """S21 at 24 GHz with a given VCTL at each node; the coupling is taken at their mean."""
    k = centre_index(f)
    y = array.node_admittance(vctl_nodes)[k:k + 1]
    coupled = coupling.matrix(np.mean(vctl_nodes))[k:k + 1]
    return model_line(structure, f[k:k + 1], y, coupled, tap[k:k + 1], block[k:k + 1])[0, 1, 0]


def phase_slopes(structure, f, array, coupling, vctl, tap, block):
    """d phase / d VCTL of every code (deg/V), with all nodes moved and with each node alone."""
    common, own = [], []
    for v in vctl:
        def lag(shift):
            return -np.degrees(np.angle(centre_s21(structure, f, array, coupling, v + shift, tap, block)))

        def step(shift):
            return np.degrees(np.angle(np.exp(1j * np.radians(lag(shift) - lag(-shift))))) / (2 * STEP_V)

        common.append(step(np.full(NODES, STEP_V)))
        own.append([step(STEP_V * np.eye(NODES)[i]) for i in range(NODES)])
    return np.array(common), np.array(own)


def node_capacitance(f, node_y):
    return node_y.imag / cascade.omega(f)


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def sweep_rows(corner, f, s, temp=None, vdd=None):
    """Rows of the code-by-frequency sweep; S21 phase unwrapped over the codes at each frequency."""
    phase = np.degrees(np.unwrap(np.angle(s[:, :, 1, 0]), axis=0))
    rows = []
    for code in range(s.shape[0]):
        for j, frequency in enumerate(f):
            rows.append([corner.process, corner.temp if temp is None else temp, corner.vdd if vdd is None else vdd,
                         code, round(frequency / 1e9, 4), 20 * np.log10(abs(s[code, j, 1, 0])), phase[code, j],
                         20 * np.log10(abs(s[code, j, 0, 0])), 20 * np.log10(abs(s[code, j, 1, 1]))])
    return rows


def write_sweep(path, rows):
    with open(path, "w") as handle:
        handle.write("process,temp_c,vdd_v,code,freq_ghz,s21_db,s21_deg,s11_db,s22_db\n")
        for row in rows:
            handle.write(",".join([str(row[0]), f"{row[1]:g}", f"{row[2]:g}", str(row[3]), f"{row[4]:g}"]
                                  + [f"{value:.4f}" for value in row[5:]]) + "\n")


def write_jitter(path, jitter):
    """The jitter estimate of every code, for the datasheet."""
    with open(path, "w") as handle:
        handle.write("code,jitter_mdeg\n")
        for code, value in enumerate(jitter):
            handle.write(f"{code},{value * 1e3:.4f}\n")


def run_sweep(corner, structure):
    """Model alone over the band at this corner, for the records: no transistor run of the macro, no noise."""
    levels, f, tap, block = run_control(corner)
    array, _ = run_array(corner, levels, structure.counts, with_codes=False)
    coupling = run_coupling(corner, levels)
    group_y = np.array([array.node_admittance(v) for v in levels[:, 0]])
    s = model_s(structure, f, group_y, coupling, levels[:, 0], tap, block)
    write_sweep(os.path.join(corner.folder, "model_sweep.csv"), sweep_rows(corner, f, s))
    k = centre_index(f)
    phase = cascade.relative_phase(s[:, k, 1, 0])
    print_figure("phase_range_deg", cascade.phase_range(phase))
    print_figure("il_mean_db", cascade.insertion_loss_mean(s[:, k, 1, 0]))
    print_figure("s11_max_db", cascade.reflection_max_db(s[:, :, 0, 0]))
    for name, value in dac_figures(levels[:, 0]).items():
        print_figure(name, value)


def dac_figures(vctl):
    return {"inl_max_lsb": control.largest_magnitude(control.inl_lsb(vctl)),
            "inl_fit_max_lsb": control.largest_magnitude(control.inl_best_fit_lsb(vctl)),
            "dnl_max_lsb": control.largest_magnitude(control.dnl_lsb(vctl)),
            "lsb_mv": control.lsb(vctl) * 1e3}


def run_figures(corner, structure, own_levels):
    levels, f, tap, block = run_control(corner)
    vctl = levels[:, 0]
    array, own = run_array(corner, levels, structure.counts, with_codes=own_levels)
    coupling = run_coupling(corner, levels)
    _, circuit_s21, _ = run_macro(corner, chain_bias(corner, levels))
    vctl_noise, loaded, resistance, density = run_noise(corner, structure.resistor)
    load_shift = float(np.max(np.abs(loaded - levels[list(LOAD_CHECK_CODES)])))
    if load_shift > LOAD_SHIFT_MAX:
        raise SimulationError(f"VCTL or a level moves {load_shift * 1e3:.3f} mV when the array is put on, "
                              "so the control chain must run with the array at every code")

    # cascade against the transistors
    k = centre_index(f)
    group_y = np.array([array.node_admittance(v) for v in vctl])
    group_s = model_s(structure, f, group_y, coupling, vctl, tap, block)
    circuit_phase = cascade.relative_phase(circuit_s21)
    group_phase = cascade.relative_phase(group_s[:, k, 1, 0])
    figures = {
        "phase_err_max_deg": cascade.phase_error_max(group_phase, circuit_phase),
        "phase_range_deg": cascade.phase_range(group_phase),
        "phase_range_circuit_deg": cascade.phase_range(circuit_phase),
        "il_mean_db": cascade.insertion_loss_mean(group_s[:, k, 1, 0]),
        "il_mean_circuit_db": cascade.insertion_loss_mean(circuit_s21),
        "s11_max_db": cascade.reflection_max_db(group_s[:, :, 0, 0]),
    }
    if own_levels:
        own_s = model_s(structure, f, own, coupling, vctl, tap, block)
        figures["phase_err_own_levels_deg"] = cascade.phase_error_max(
            cascade.relative_phase(own_s[:, k, 1, 0]), circuit_phase)

    # DAC
    figures.update(dac_figures(vctl))
    figures["array_load_shift_uv"] = load_shift * 1e6

    # noise and jitter
    thermal = noise.thermal_density(resistance, corner.temp)
    rppd_ratio = float(np.sqrt(density ** 2 / thermal))
    if not 0.8 < rppd_ratio < 1.25:
        raise SimulationError(f"rppd noise density {density:.4g} V/rtHz is not near sqrt(4kTR) "
                              f"{np.sqrt(thermal):.4g}, so the poly resistors are silent in .noise")
    common_rms = noise.interpolate_codes(NOISE_CODES, vctl_noise, CODES)
    own_y = np.array([np.diagonal(whole_matrix(y, coupling.matrix(v)[k])) for y, v in zip(group_y[:, k, :], vctl)])
    node_c = node_capacitance(f[k], own_y) + structure.routes
    own_rms = noise.filtered_thermal_rms(resistance, node_c, corner.temp, NOISE_BAND)
    common_slope, node_slopes = phase_slopes(structure, f, array, coupling, vctl, tap, block)
    jitter = noise.jitter_deg(common_slope, common_rms, node_slopes, own_rms)
    write_jitter(os.path.join(corner.folder, "model_jitter.csv"), jitter)
    figures.update({
        "vctl_noise_max_uv": float(np.max(vctl_noise)) * 1e6,
        "rb_noise_max_uv": float(np.max(own_rms)) * 1e6,
        "rb_corner_min_mhz": float(np.min(noise.rc_corner(resistance, node_c))) / 1e6,
        "rppd_noise_ratio": rppd_ratio,
        "jitter_max_mdeg": float(np.max(jitter)) * 1e3,
        "jitter_vctl_max_mdeg": float(np.max(np.abs(common_slope) * common_rms)) * 1e3,
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--own-levels", action="store_true",
                        help="also measure each code's node admittances at its own levels and compare")
    parser.add_argument("--sweep", action="store_true", help="model over the band only, written to model_sweep.csv")
    parser.add_argument("--dac", action="store_true", help="control chain only: DAC linearity from VCTL per code")
    parser.add_argument("--check-split", action="store_true",
                        help="the RF path biased from the chain's op against the whole macro in one circuit")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        corner = Corner()
        structure = Design()
        if args.sweep:
            run_sweep(corner, structure)
            figures = None
        elif args.dac:
            figures = dac_figures(run_control(corner)[0][:, 0])
        elif args.check_split:
            split = run_macro(corner)
            figures = split_differences(run_whole_macro(corner), split)
        else:
            figures = run_figures(corner, structure, args.own_levels)
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    if figures is not None:
        if not (args.dac or args.check_split):
            print(f"# model of the extracted array at {corner.name} ({corner.process}, {corner.vdd:g} V, "
                  f"{corner.temp:g} C), node admittances from the bias-group sweeps, coupling between nodes from the "
                  f"whole admittance matrix at codes {', '.join(map(str, COUPLING_CODES))}")
        for name, value in figures.items():
            if name == "vctl_noise_max_uv":
                print(f"# jitter is an estimate from .noise (ngspice has no periodic noise analysis) over "
                      f"{NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz, with VCTL noise at codes "
                      f"{', '.join(map(str, NOISE_CODES))} interpolated to the others and each node's own R_b noise")
            print_figure(name, value)
    simulated = sum(corner.timings.values())
    times = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in corner.timings.items())
    print(f"# run times: {times}, model {time.monotonic() - start - simulated:.0f} s")
    cpu = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in corner.cpu.items())
    print(f"# ngspice CPU times: {cpu}, {sum(corner.cpu.values()):.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
