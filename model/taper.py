"""Tapered pi-cell line: cell relations, lossy ABCD cascade and the small-reflections taper choice.

Equation numbers refer to "A 16.5-31 GHz Area-Efficient Tapered Tunable Transmission Line Phase
Shifter", Sections III and IV.
"""
import argparse

import numpy as np
import skrf

Z0 = 50.0
F_REF = 24e9
THETA0_DEG = 54.5
CELLS = 11
Q_IND = 15.0
BAND = (20e9, 30e9)
GAMMA_MAX = 0.2          # small-reflections target, leaves room for the corners under -10 dB
PARTIAL_MAX = 0.1        # bound (52)
S11_CHOICE_DB = -16.0    # full cascade, leaves 6 dB for corners, quantisation and wiring
BUILT = (4, 2.2)         # m and k_max of the line in spice/tamps_line.spice

# unit varactor: sg13_lv_nmos rfmode=1, l=0.19u w=2u ng=1, tt, 24 GHz, codes 0 and 31 of a 16 mV step from the
# varactor bench (then split in thirds; the four-group split changes the mean C by under 1%)
UNIT_C_CODE0 = 2.87e-15
UNIT_C_CODE31 = 5.96e-15
UNIT_Q_MIN = 8.1
BYPASS_RATIO = 8.0       # S/D bypass cmim over the largest C of the fingers it serves
CMIM_DENSITY = 1.5e-15   # per um2

# the drawn array, from its extraction (varactor bench on the N0 bank, tt, C at the onset and 0.5 V above it):
# one finger's mid-range C with the wiring taken off, and the strap wiring that each finger adds to its node
UNIT_MID_DRAWN = 2.99e-15
WIRE_PER_FINGER = 0.45e-15
GROUPS = 4               # S/D on VSS, VSL, VSM and VSH

# the drawn array's area per finger, everything included: the RF strip, 504.2 um x 49 um over 700 fingers
ARRAY_AREA_PER_FINGER_UM2 = 35.3

# inductor footprint: a square TopMetal2 spiral sized by the modified Wheeler expression of "Simple Accurate
# Expressions for Planar Spiral Inductances", with a keep-out on every side
WHEELER_K1 = 2.34
WHEELER_K2 = 2.75
MU0 = 4e-7 * np.pi
SPIRAL_TURNS = 2
SPIRAL_WIDTH_UM = 6.0
SPIRAL_SPACING_UM = 2.0
SPIRAL_KEEPOUT_UM = 20.0

# port blocks and taps
DCBLK_C = 1.018e-12      # cmim 26 um x 26 um
DCBLK_BOTTOM = 0.0       # the kit's cmim model has no substrate parasitic; extraction adds it
TAP_C = 10e-15           # detector tap on RFOUT


def omega(f):
    return 2 * np.pi * np.asarray(f, dtype=float)


def cell_theta(L, C, f):
    """Electrical length of a pi cell C-L-C, eq. (3)."""
    return np.arccos(1 - L * C * omega(f) ** 2)


def cell_impedance(L, C, f):
    """Characteristic impedance of a pi cell, eq. (11)."""
    return np.sqrt(L / (C * (2 - L * C * omega(f) ** 2)))


def end_cell(theta0_deg=THETA0_DEG, f=F_REF, z0=Z0):
    """L and C of the cell matched to z0 at f with electrical length theta0, eq. (45)."""
    theta = np.radians(theta0_deg)
    w = omega(f)
    return z0 * np.sin(theta) / w, np.tan(theta / 2) / (w * z0)


def cell_scales(m, k_max, cells=CELLS):
    """C scale of each cell (L scales by the inverse): k_max^(1/m) per cell toward the middle."""
    index = np.arange(cells)
    steps = np.minimum(np.minimum(index, cells - 1 - index), m)
    return k_max ** (steps / m)


def node_scales(scales):
    """A node carries the half cells on both sides of it."""
    nodes = np.zeros(len(scales) + 1)
    nodes[:-1] += scales
    nodes[1:] += scales
    return nodes


def partial_reflection(m, k_max):
    """Reflection at each step between tapered cells, from (16) with (26); negative as Z falls."""
    k = k_max ** (1.0 / m)
    return (1 - k) / (1 + k)


def taper_area(m, k_max, cells=CELLS):
    """Summed inductance relative to the end cell's, eq. (54)."""
    k = k_max ** (1.0 / m)
    return 2 + 2 * sum(k ** -i for i in range(1, m)) + (cells - 2 * m) / k_max


def spiral(inductance):
    """Outer side in um of the square spiral that gives the inductance."""
    n, w, s = SPIRAL_TURNS, SPIRAL_WIDTH_UM, SPIRAL_SPACING_UM
    span = 2 * n * w + 2 * (n - 1) * s
    if not inductance > 0:
        raise ValueError(f"no spiral for {inductance} H")
    low, high = span + 1.0, 2000.0
    for _ in range(100):
        outer = (low + high) / 2
        inner = outer - span
        average = (outer + inner) / 2 * 1e-6
        rho = (outer - inner) / (outer + inner)
        if WHEELER_K1 * MU0 * n ** 2 * average / (1 + WHEELER_K2 * rho) > inductance:
            high = outer
        else:
            low = outer
    return outer


def footprint(inductance):
    """Area in um2 of the spiral with its keep-out."""
    return (spiral(inductance) + 2 * SPIRAL_KEEPOUT_UM) ** 2


def line_area(m, k_max, per_finger=ARRAY_AREA_PER_FINGER_UM2):
    """Inductor footprints plus varactor array, in um2."""
    inductances, node_mid = design_line(m, k_max, 1.0)
    fingers, _ = quantise(node_mid)
    return sum(footprint(L) for L in inductances) + sum(fingers) * per_finger


def attenuation(theta, q_cap, q_ind=Q_IND):
    """Nepers per cell of the low-loss line model."""
    return theta / 2 * (1 / q_ind + 1 / q_cap)


def eta_theta(eta, f, theta0_deg=THETA0_DEG, f_ref=F_REF):
    """Cell length with C = eta C0, eq. (35)."""
    s2 = np.sin(np.radians(theta0_deg) / 2) ** 2
    return np.arccos(1 - 2 * eta * s2 * (np.asarray(f) / f_ref) ** 2)


def eta_gamma1(eta, f, theta0_deg=THETA0_DEG, f_ref=F_REF):
    """Port reflection of the end cell, eq. (38)."""
    c = np.cos(np.radians(theta0_deg) / 2)
    s2 = np.sin(np.radians(theta0_deg) / 2) ** 2
    r = np.sqrt(eta * (1 - eta * s2 * (np.asarray(f) / f_ref) ** 2))
    return (c - r) / (c + r)


def gamma_in_small(m, k_max, eta, f, q_cap):
    """Input reflection by small reflections with cell loss, eqs. (30) and (49)."""
    theta = eta_theta(eta, f)
    alpha = attenuation(theta, q_cap)
    total = eta_gamma1(eta, f) + 0j
    for i in range(2, m + 2):
        total = total + partial_reflection(m, k_max) * np.exp(-2j * (i - 1) * theta - 2 * (i - 1) * alpha)
    return total


def gamma_in_max(m, k_max, ratio, q_cap, band=BAND, points=41, codes=32):
    eta = np.geomspace(ratio ** -0.5, ratio ** 0.5, codes)
    f = np.linspace(band[0], band[1], points)
    ee, ff = np.meshgrid(eta, f)
    return float(np.max(np.abs(gamma_in_small(m, k_max, ee, ff, q_cap))))


def series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]]).transpose(2, 0, 1)


def shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]]).transpose(2, 0, 1)


def cascade(matrices):
    total = matrices[0]
    for m in matrices[1:]:
        total = total @ m
    return total


def line_network(f, inductances, node_caps, node_q, q_ind=Q_IND, dcblk=DCBLK_C, tap=TAP_C,
                 bottom=DCBLK_BOTTOM, z0=Z0):
    """Lossy cascade of the line with its DC blocks and the detector tap on RFOUT, as an skrf Network."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    w = omega(f) + 0j
    parts = []
    if dcblk:
        parts += [shunt(1j * w * bottom), series(1 / (1j * w * dcblk))]
    for i, cap in enumerate(node_caps):
        parts.append(shunt(1j * w * cap * (1 - 1j / node_q[i])))
        if i < len(inductances):
            L = inductances[i]
            parts.append(series(1j * w * L + omega(F_REF) * L / q_ind))
    if dcblk:
        parts += [series(1 / (1j * w * dcblk)), shunt(1j * w * (bottom + tap))]
    abcd = cascade(parts)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=skrf.network.a2s(abcd, z0), z0=z0)


def design_line(m, k_max, c_mid, theta0_deg=THETA0_DEG):
    """Cell inductances and node mid-range capacitances of the tapered line."""
    L0, C0 = end_cell(theta0_deg)
    scales = cell_scales(m, k_max)
    return L0 / scales, C0 * node_scales(scales)


def code_caps(node_mid, ratio, codes=32):
    """Node capacitances per code, geometric from C_mid/sqrt(ratio) to C_mid*sqrt(ratio)."""
    eta = np.geomspace(ratio ** -0.5, ratio ** 0.5, codes)
    return np.outer(eta, node_mid)


def line_figures(m, k_max, ratio, q_cap, f=None, dcblk=DCBLK_C, tap=TAP_C, cap_scale=1.0):
    """Phase range and IL at 24 GHz and worst S11 over the band, parametric varactor."""
    if f is None:
        f = np.arange(20e9, 30e9 + 1, 0.25e9)
    inductances, node_mid = design_line(m, k_max, 1.0)
    s21, s11 = [], []
    for caps in code_caps(node_mid, ratio):
        net = line_network(f, inductances, caps, np.full(len(caps), q_cap), dcblk=dcblk * cap_scale, tap=tap)
        s21.append(net.s[np.argmin(np.abs(f - F_REF)), 1, 0])
        s11.append(np.abs(net.s[:, 0, 0]).max())
    phase = np.unwrap(np.angle(s21))
    return dict(phase_range_deg=float(np.degrees(phase[0] - phase[-1])),
                il_mean_db=float(np.mean(-20 * np.log10(np.abs(s21)))),
                s11_max_db=float(20 * np.log10(max(s11))))


def max_k(m, ratio, q_cap, target=GAMMA_MAX):
    """Largest k_max that keeps the small-reflections |Gamma_in| under target and meets bound (52)."""
    grid = np.arange(1.0, 3.5, 0.05)
    best = 1.0
    for k in grid:
        if abs(partial_reflection(m, k)) > PARTIAL_MAX + 1e-12:
            break
        if gamma_in_max(m, k, ratio, q_cap) > target:
            break
        best = k
    return round(float(best), 2)


def taper_table(ratio, q_cap, ms=range(1, CELLS // 2 + 1), per_finger=ARRAY_AREA_PER_FINGER_UM2):
    """Per m: largest k_max, reflections, and the line's area against the untapered line's (eq. (55) with area)."""
    rows = []
    theta = eta_theta(1.0, F_REF)
    il_atn = np.exp(CELLS * attenuation(theta, q_cap))
    plain = line_area(1, 1.0, per_finger)
    for m in ms:
        k = max_k(m, ratio, q_cap)
        area = line_area(m, k, per_finger) / plain
        rows.append(dict(m=m, k_max=k, gamma_in=gamma_in_max(m, k, ratio, q_cap),
                         partial=abs(partial_reflection(m, k)), inductance=taper_area(m, k) / CELLS,
                         area=area, fom=area * CELLS * il_atn))
    return rows


def unit_mid():
    """Mid-range C of one schematic finger with the bypass in series with the raised groups."""
    mid = np.sqrt(UNIT_C_CODE0 * UNIT_C_CODE31)
    split = 1 / (1 + mid / (BYPASS_RATIO * UNIT_C_CODE31))
    return mid * (1 + (GROUPS - 1) * split) / GROUPS


def wire_load(fingers):
    return WIRE_PER_FINGER * fingers


def quantise(node_mid):
    """Whole drawn fingers per node and their split over S/D on VSS, VSL, VSM and VSH.

    Odd fingers go to the raised groups, since the rise of the group on VSS is the steepest when cold.
    """
    fingers = [int(round(c / (UNIT_MID_DRAWN + WIRE_PER_FINGER))) for c in node_mid]
    groups = [[n // GROUPS + (1 if g >= GROUPS - n % GROUPS else 0) for g in range(GROUPS)] for n in fingers]
    return fingers, groups


def bypass_side(fingers):
    """Side in um of a square cmim of BYPASS_RATIO times the group's C at code 31, in 0.5 um steps, 7 um at least."""
    area = BYPASS_RATIO * fingers * UNIT_C_CODE31 / CMIM_DENSITY
    return round(max(area, 49.0) ** 0.5 * 2) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="small-reflections taper choice of the TAMPS line")
    parser.add_argument("--area-per-finger", type=float, default=ARRAY_AREA_PER_FINGER_UM2,
                        help="varactor array area per finger in um2, everything included")
    args = parser.parse_args(argv)
    ratio, q_cap = 1.90, 8.5
    print(f"end cell at {F_REF / 1e9:.0f} GHz, theta0 {THETA0_DEG} deg: L0 = {end_cell()[0] * 1e12:.1f} pH,"
          f" C0 = {end_cell()[1] * 1e15:.1f} fF; node ratio {ratio}, varactor Q {q_cap}; "
          f"array {args.area_per_finger:g} um2 per finger")
    print("m  k_max  |Gin|max  |G|(52)  FOM(55)  L/untapered  area/untapered  S11max_dB  range_deg  IL_dB")
    rows = taper_table(ratio, q_cap, per_finger=args.area_per_finger)
    for r in rows:
        fig = line_figures(r["m"], r["k_max"], ratio, q_cap)
        r.update(fig)
        print(f"{r['m']}  {r['k_max']:.2f}   {r['gamma_in']:.3f}     {r['partial']:.3f}    {r['fom']:6.2f}"
              f"   {r['inductance']:.3f}        {r['area']:.3f}           {fig['s11_max_db']:6.1f}"
              f"    {fig['phase_range_deg']:6.1f}    {fig['il_mean_db']:5.2f}")
    chosen = min((r for r in rows if r["s11_max_db"] <= S11_CHOICE_DB), key=lambda r: r["fom"])
    m, k = BUILT
    verdict = "the same" if (chosen["m"], chosen["k_max"]) == BUILT else "not the line as built"
    print(f"\nlowest FOM with S11 <= {S11_CHOICE_DB:g} dB: m = {chosen['m']}, k_max = {chosen['k_max']:.2f} ({verdict})")
    inductances, node_mid = design_line(m, k, 1.0)
    fingers, groups = quantise(node_mid)
    print(f"as built: m = {m}, k_max = {k:.2f} (k per cell {k ** (1 / m):.4f})")
    print("cell  L_pH")
    for i, L in enumerate(inductances):
        print(f"{i + 1:4d}  {L * 1e12:5.0f}")
    print("node  C_mid_fF  fingers  VSS/VSL/VSM/VSH  wire_fF  bypass_um (VSL/VSM/VSH)")
    for i, c in enumerate(node_mid):
        sides = "/".join(f"{bypass_side(g):.1f}" for g in groups[i][1:])
        print(f"N{i:<3d}  {c * 1e15:7.1f}  {fingers[i]:7d}  {'/'.join(map(str, groups[i])):>15s}"
              f"  {wire_load(fingers[i]) * 1e15:7.1f}  {sides}")
    print(f"total fingers {sum(fingers)}")


if __name__ == "__main__":
    main()
