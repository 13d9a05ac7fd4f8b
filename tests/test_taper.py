import math

import numpy as np
import pytest

from model import taper


def test_one_cell_matches_arccos():
    L, C, f = 200e-12, 80e-15, 24e9
    net = taper.line_network([f], [L], [C, C], [1e12, 1e12], q_ind=1e12, dcblk=0, tap=0)
    abcd = net.a[0]
    w = 2 * np.pi * f
    assert abcd[0, 0].real == pytest.approx(1 - L * C * w ** 2, rel=1e-9)
    assert taper.cell_theta(L, C, f) == pytest.approx(np.arccos(1 - L * C * w ** 2))


def test_end_cell_known_values():
    # theta0 54.5 deg at 24 GHz in 50 ohm: L = 269.9 pH, C = 68.3 fF per shunt half
    L, C = taper.end_cell(54.5, 24e9, 50.0)
    assert L == pytest.approx(269.9e-12, rel=2e-3)
    assert C == pytest.approx(68.3e-15, rel=2e-3)
    assert taper.cell_impedance(L, C, 24e9) == pytest.approx(50.0, rel=1e-6)
    assert np.degrees(taper.cell_theta(L, C, 24e9)) == pytest.approx(54.5, rel=1e-6)


def test_matched_uniform_line_has_no_reflection():
    L, C = taper.end_cell(54.5, 24e9, 50.0)
    net = taper.line_network([24e9], [L] * 11, [C] + [2 * C] * 10 + [C], [1e12] * 12,
                             q_ind=1e12, dcblk=0, tap=0)
    assert abs(net.s[0, 0, 0]) < 1e-9
    assert abs(net.s[0, 1, 0]) == pytest.approx(1.0, abs=1e-9)
    assert np.degrees(-np.angle(net.s[0, 1, 0])) % 360 == pytest.approx(11 * 54.5 % 360, abs=1e-6)


def test_taper_direction():
    # L falls and C rises toward the middle, and the middle cell is scaled by k_max
    scales = taper.cell_scales(4, 2.2)
    assert scales[0] == scales[-1] == 1.0
    assert scales[5] == pytest.approx(2.2)
    assert scales[1] == pytest.approx(2.2 ** 0.25)
    inductances, nodes = taper.design_line(4, 2.2, 1.0)
    assert inductances[5] == pytest.approx(inductances[0] / 2.2)
    assert nodes[1] == pytest.approx(nodes[0] * (1 + 2.2 ** 0.25))


def test_scaled_cell_keeps_length_and_divides_impedance():
    L, C = taper.end_cell()
    k = 1.7
    assert taper.cell_theta(L / k, C * k, 24e9) == pytest.approx(taper.cell_theta(L, C, 24e9))
    assert taper.cell_impedance(L / k, C * k, 24e9) == pytest.approx(50.0 / k, rel=1e-9)


def test_bound_52():
    # k_max <= 2.23 for m = 4: (1.2222 - 1) / (1.2222 + 1) = 0.1
    assert abs(taper.partial_reflection(4, 2.2314)) == pytest.approx(0.1, abs=2e-4)
    assert taper.partial_reflection(4, 2.2) < 0


def test_area_54():
    # untapered line: 11 cells; m = 4, k_max = 2.2 gives 7.461
    assert taper.taper_area(4, 1.0) == pytest.approx(11.0)
    assert taper.taper_area(4, 2.2) == pytest.approx(7.461, abs=2e-3)


def test_loss_is_loss():
    L, C = taper.end_cell()
    net = taper.line_network([24e9], [L], [C, C], [8.0, 8.0], dcblk=0, tap=0)
    assert abs(net.s[0, 1, 0]) < 1.0


def test_dc_block_and_end_cell_at_cap_bcs():
    # cmim at 0.9x: the block alone stays under -20 dB at 20 GHz, and the line at codes 0 and 31
    # with a 1.85 node ratio stays under -10 dB there
    block = 0.9 * taper.DCBLK_C
    x = 1 / (2 * np.pi * 20e9 * block)
    assert x <= 10.0
    assert 20 * np.log10(x / np.hypot(100, x)) <= -20
    inductances, nodes = taper.design_line(4, 2.2, 1.0)
    for caps in taper.code_caps(nodes, 1.85)[[0, -1]]:
        net = taper.line_network([20e9], inductances, caps, [8.0] * 12, dcblk=block)
        assert 20 * np.log10(abs(net.s[0, 0, 0])) <= -10


def test_spiral_by_modified_wheeler():
    # 2 turns of 6 um at 2 um spacing: 57.4 um outside gives 270 pH (worked by hand)
    outer = taper.spiral(270e-12)
    assert outer == pytest.approx(57.4, abs=0.3)
    inner = outer - 28
    average = (outer + inner) / 2 * 1e-6
    rho = (outer - inner) / (outer + inner)
    assert 2.34 * 4e-7 * math.pi * 4 * average / (1 + 2.75 * rho) == pytest.approx(270e-12, rel=1e-4)
    assert taper.spiral(123e-12) < outer
    assert taper.footprint(270e-12) == pytest.approx((outer + 40) ** 2)
    with pytest.raises(ValueError):
        taper.spiral(0.0)


def test_area_counts_footprints_and_fingers():
    # untapered: eleven 270 pH footprints (97.34 um square) and 440 fingers
    assert taper.line_area(1, 1.0, per_finger=30.0) == pytest.approx(11 * 97.34 ** 2 + 440 * 30.0, rel=1e-3)
    # the tapered line carries 700 fingers, so each um2 per finger costs it 700 um2
    step = taper.line_area(4, 2.2, per_finger=31.0) - taper.line_area(4, 2.2, per_finger=30.0)
    assert step == pytest.approx(700.0)


def test_area_decides_whether_the_taper_pays():
    # a dense array lets the taper's smaller inductors win, a sparse one (the first drawn array) does not
    rows = {d: {r["m"]: r for r in taper.taper_table(1.9, 8.5, ms=[1, 4], per_finger=d)} for d in (30.0, 112.0)}
    assert rows[30.0][4]["area"] < 1.0 < rows[112.0][4]["area"]
    assert rows[30.0][4]["area"] < rows[30.0][1]["area"]
    assert rows[112.0][4]["area"] > rows[112.0][1]["area"]
    assert rows[30.0][4]["inductance"] == pytest.approx(taper.taper_area(4, 2.2) / 11)
