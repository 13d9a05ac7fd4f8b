import numpy as np
import pytest

from model import cascade, control, noise
from model.spice import SimulationError, complex_columns, read_table, split_points
from model.taper import end_cell

F = 24e9
W = 2 * np.pi * F
LOSSLESS_Q = 1e15


def pi_cell(inductance, capacitance, f=F):
    """Cell convention: shunt C, series L, shunt C, so a node between two cells carries 2 C."""
    y = cascade.capacitor_admittance(capacitance, f)
    return cascade.cascade([cascade.shunt_abcd(y), cascade.inductor_abcd(inductance, f, LOSSLESS_Q, f),
                            cascade.shunt_abcd(y)])


def test_lossless_pi_cell_matches_arccos():
    inductance, capacitance = 200e-12, 80e-15
    abcd = pi_cell(inductance, capacitance)[0]
    theta = np.arccos(1 - inductance * capacitance * W ** 2)
    assert abcd[0, 0].real == pytest.approx(np.cos(theta), rel=1e-9)
    assert np.arccos(((abcd[0, 0] + abcd[1, 1]) / 2).real) == pytest.approx(theta, rel=1e-9)


def test_pi_cell_phase_in_its_own_impedance():
    inductance, capacitance = 200e-12, 80e-15
    theta = np.arccos(1 - inductance * capacitance * W ** 2)
    image = np.sqrt(inductance / (capacitance * (2 - inductance * capacitance * W ** 2)))
    s = cascade.s_parameters(pi_cell(inductance, capacitance), z0=image)[0]
    assert abs(s[0, 0]) < 1e-9
    assert -np.angle(s[1, 0]) == pytest.approx(theta, rel=1e-9)


def test_matched_uniform_line_has_no_reflection():
    inductance, capacitance = end_cell(54.5, F, 50.0)
    nodes = [capacitance] + [2 * capacitance] * 10 + [capacitance]
    y = [cascade.capacitor_admittance(c, [F]) for c in nodes]
    s = cascade.s_parameters(cascade.line_abcd([F], [inductance] * 11, y, LOSSLESS_Q, F))[0]
    assert abs(s[0, 0]) < 1e-9
    assert abs(s[1, 0]) == pytest.approx(1.0, abs=1e-9)
    assert np.degrees(-np.angle(s[1, 0])) % 360 == pytest.approx(11 * 54.5 % 360, abs=1e-6)


def test_inductor_loss_is_q_at_its_reference():
    z = cascade.inductor_abcd(270e-12, [F, 2 * F], 15.0, F)[:, 0, 1]
    assert z[0].imag / z[0].real == pytest.approx(15.0)
    assert z[1].real == pytest.approx(z[0].real)


def test_two_port_from_admittances_and_reversed():
    # series capacitor between a port and a line node, with a shunt part on the port side only
    c, shunt = 1e-12, 20e-15
    ys, yp = 1j * W * c, 1j * W * shunt
    abcd = cascade.y_to_abcd(np.array([ys + yp]), np.array([-ys]), np.array([-ys]), np.array([ys]))
    expected = cascade.cascade([cascade.shunt_abcd(yp), cascade.series_abcd(1 / ys)])
    assert np.allclose(abcd, expected)
    turned = cascade.reversed_abcd(abcd)
    assert np.allclose(turned, cascade.cascade([cascade.series_abcd(1 / ys), cascade.shunt_abcd(yp)]))


def test_relative_phase_rises_with_delay_across_a_wrap():
    lags = np.array([170.0, 185.0, 200.0, 215.0])
    s21 = np.exp(-1j * np.radians(lags))
    assert np.allclose(cascade.relative_phase(s21), [0.0, 15.0, 30.0, 45.0])


@pytest.mark.parametrize("model, circuit, expected", [
    ([0.0, 1.0, 5.0], [0.0, 1.5, 2.0], 3.0),
    ([0.0, 5.0, 1.0], [0.0, 2.0, 1.5], 3.0),
    ([0.0, -2.0, 1.0], [0.0, 2.0, 1.0], 4.0),
    ([0.0, 1.0, -2.0], [0.0, 1.0, 2.0], 4.0),
])
def test_phase_error_takes_the_worst_in_both_orders(model, circuit, expected):
    assert cascade.phase_error_max(model, circuit) == pytest.approx(expected)


@pytest.mark.parametrize("values, expected", [([0.1, 0.5, 0.2], -6.0206), ([0.5, 0.1, 0.2], -6.0206),
                                              ([0.2, 0.1, 0.5j], -6.0206)])
def test_worst_reflection_in_every_order(values, expected):
    assert cascade.reflection_max_db(np.array(values)) == pytest.approx(expected, abs=1e-3)


def test_inl_of_a_straight_line_is_zero():
    vctl = 0.3 + 0.018 * np.arange(32)
    assert np.allclose(control.inl_lsb(vctl), 0)
    assert control.lsb(vctl) == pytest.approx(0.018)


@pytest.mark.parametrize("code, bump", [(3, 0.009), (28, 0.009), (3, -0.009), (28, -0.009)])
def test_inl_finds_a_bent_code(code, bump):
    vctl = 0.3 + 0.018 * np.arange(32)
    vctl[code] += bump
    inl = control.inl_lsb(vctl)
    assert control.largest_magnitude(inl) == pytest.approx(0.5)
    assert int(np.argmax(np.abs(inl))) == code
    assert np.sign(inl[code]) == np.sign(bump)


def test_inl_end_point_against_a_bow():
    codes = np.arange(32)
    vctl = 0.3 + 0.018 * codes + 0.001 * codes * (31 - codes) / 31
    # bow of 0.001 * 15 * 16 / 31 = 7.74 mV at the middle over an 18 mV LSB
    assert control.largest_magnitude(control.inl_lsb(vctl)) == pytest.approx(0.430, abs=2e-3)
    assert control.largest_magnitude(control.inl_best_fit_lsb(vctl)) < 0.3


def test_thermal_noise_of_24_kohm():
    # 4kTR at 27 C: 19.95 nV/rtHz, about 63 uV over 10 MHz
    assert np.sqrt(noise.thermal_density(24e3, 27.0)) == pytest.approx(19.95e-9, rel=1e-3)
    rms = noise.filtered_thermal_rms(24e3, 1e-18, 27.0, (0.0, 10e6))
    assert rms == pytest.approx(63.1e-6, rel=2e-3)


def test_rc_filter_takes_noise_above_its_corner_off():
    wide = noise.filtered_thermal_rms(24e3, 150e-15, 27.0, (1e3, 1e9))
    kt_over_c = np.sqrt(1.380649e-23 * 300.15 / 150e-15)
    assert wide == pytest.approx(kt_over_c, rel=0.02)


@pytest.mark.parametrize("slopes, expected", [([100.0, 0.0], 1e-3), ([0.0, 100.0], 1e-3)])
def test_jitter_adds_own_noise_in_power(slopes, expected):
    jitter = noise.jitter_deg(10.0, 1e-4, np.array(slopes), np.array([1e-5, 1e-5]))
    assert jitter == pytest.approx(np.sqrt(1e-3 ** 2 + expected ** 2))


def write(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return str(path)


def test_reader_takes_a_good_table(tmp_path):
    path = write(tmp_path, "frequency point i(vp0)\n2.4e10 0 1e-3 -2e-3\n2.4e10 1 3e-3 4e-3\n")
    table = read_table(path, 4, rows=2, header="frequency")
    assert np.allclose(complex_columns(table, 2)[:, 0], [1e-3 - 2e-3j, 3e-3 + 4e-3j])


@pytest.mark.parametrize("text", [
    "",
    "0 0.3 0.13\n",
    "0 0.3 0.13 0.26\n1 0.31 nan 0.26\n",
    "0 0.3 0.13 0.26\n1 0.31 0.13 0.26x\n",
    "0 0.3 0.13 0.26\n1 0.31 0.13 inf\n",
    "0 0.3 0.13 0.26\n1 0.31 0.13 0.26\n2 0.32 0.13 0.26\n",
])
def test_reader_refuses_garbled_or_short_output(tmp_path, text):
    with pytest.raises(SimulationError):
        read_table(write(tmp_path, text), 4, rows=2)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        read_table(str(tmp_path / "absent.txt"), 4)


def test_points_must_cover_every_frequency():
    f = np.array([20e9, 25e9, 30e9])
    good = np.array([[x, k, 0.0] for k in range(2) for x in f])
    assert split_points(good, 2, f).shape == (2, 3, 3)
    with pytest.raises(SimulationError):
        split_points(good[:-1], 2, f)
    with pytest.raises(SimulationError):
        split_points(good, 3, f)


@pytest.mark.parametrize("code", [1, 15, 31])
def test_dnl_finds_a_doubled_step(code):
    steps = np.full(31, 0.018)
    steps[code - 1] *= 2
    vctl = 0.3 + np.concatenate([[0.0], np.cumsum(steps)])
    dnl = control.dnl_lsb(vctl)
    assert int(np.argmax(np.abs(dnl))) == code - 1
    assert control.largest_magnitude(dnl) == pytest.approx(2 * 31 / 32 - 1)


def test_finger_groups_follow_their_source_drain_net(tmp_path):
    from model import design
    text = ["XRB0 VCTL N0 VSS rppd w=0.5e-6 l=47e-6 m=1 b=0", "XRSL0 VSL sl0 VSS rppd w=0.5e-6 l=9.5e-6 m=1 b=0"]
    text += [f"XMA{i}[0] VSS N{i} VSS VSS sg13_lv_nmos w=2u l=0.19u ng=1 m=1 rfmode=1" for i in range(12)]
    text += ["XML0[1] sl0 N0 sl0 VSS sg13_lv_nmos w=2u l=0.19u ng=1 m=1 rfmode=1",
             "XML0[0] sl0 N0 sl0 VSS sg13_lv_nmos w=2u l=0.19u ng=1 m=1 rfmode=1"]
    path = tmp_path / "var.spice"
    path.write_text("\n".join(text) + "\n")
    counts = design.finger_counts(str(path))
    assert counts[0] == {"VSS": 1, "VSL": 2, "VSM": 0, "VSH": 0}
    assert counts[11] == {"VSS": 1, "VSL": 0, "VSM": 0, "VSH": 0}
    path.write_text("\n".join(text + ["XMM0[0] sm0 N0 sm0 VSS sg13_lv_nmos w=2u l=0.19u ng=1 m=1"]) + "\n")
    with pytest.raises(SimulationError):
        design.finger_counts(str(path))


def test_inductors_out_of_line_order_are_refused(tmp_path):
    from model import design
    lines = [f"x{i} n{i - 1} n{i} tamps_ind l=100p" for i in range(1, 12)]
    path = tmp_path / "line.spice"
    path.write_text("\n".join(lines) + "\n")
    assert design.line_inductances(str(path)) == pytest.approx([100e-12] * 11)
    lines[4] = "x5 n5 n4 tamps_ind l=100p"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        design.line_inductances(str(path))


def test_cells_with_routes(tmp_path):
    from model import design
    lines = [f"x{i} n{i - 1} n{i} tamps_ind l={100 + i}p lr={i}p" for i in range(1, 12)]
    lines[2] = "x3 n2 n3 tamps_ind l=103p"
    path = tmp_path / "line.spice"
    path.write_text("\n".join(lines) + "\n")
    assert design.line_cells(str(path))[0] == pytest.approx((101e-12, 1e-12))
    assert design.line_cells(str(path))[2] == pytest.approx((103e-12, 0.0))
    assert design.line_inductances(str(path)) == pytest.approx([(100 + 2 * i) * 1e-12 for i in range(1, 12)][:2]
                                                               + [103e-12]
                                                               + [(100 + 2 * i) * 1e-12 for i in range(4, 12)])
    lines[4] = "x5 n4 n5 tamps_ind l=105p lr=5pH?"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        design.line_inductances(str(path))


def test_inductor_loss_on_spiral_and_routes(tmp_path):
    from pathlib import Path
    from model import design
    root = Path(__file__).resolve().parents[1]
    assert design.inductor_loss(str(root / "spice" / "tamps_ind.spice")) == pytest.approx((15.0, 24e9))
    path = tmp_path / "ind.spice"
    path.write_text(".subckt tamps_ind A B l=270p lr=0\nL1 A mid {l+lr}\nR1 mid B {2*3.14159265*24e9*lr/15}\n.ends\n")
    with pytest.raises(SimulationError):
        design.inductor_loss(str(path))


def test_nodal_line_matches_the_abcd_chain_for_a_diagonal_array():
    f = np.array([20e9, 24e9, 30e9])
    w = 2 * np.pi * f[:, None]
    node_y = 1j * w * np.linspace(60e-15, 140e-15, 12) + np.linspace(1e-3, 4e-3, 12)
    series = 1j * 2 * np.pi * f * 1e-12
    block = np.stack([np.stack([series + 1e-4, -series], -1), np.stack([-series, series], -1)], -2)
    tap = 1j * 2 * np.pi * f * 5e-15
    chain = cascade.y_to_abcd(block[:, 0, 0], block[:, 0, 1], block[:, 1, 0], block[:, 1, 1])
    inductances = [200e-12] * 11
    expected = cascade.s_parameters(cascade.line_abcd(f, inductances, list(node_y.T), 15.0, F, chain, chain, tap))
    array = node_y[:, :, None] * np.eye(12)
    assert np.allclose(cascade.line_s(f, inductances, array, 15.0, F, block, tap), expected, atol=1e-12)


def test_lossless_coupled_line_keeps_its_power():
    f = np.array([F])
    node_y = 1j * W * np.full((1, 12), 100e-15)
    series = 1j * W * 2e-12
    block = np.array([[[series, -series], [-series, series]]])
    coupled = node_y[:, :, None] * np.eye(12)
    alone = cascade.line_s(f, [200e-12] * 11, coupled, LOSSLESS_Q, F, block, np.zeros(1))[0]
    for i in range(11):
        coupled[:, i, i + 1] = coupled[:, i + 1, i] = -1j * W * 10e-15
    together = cascade.line_s(f, [200e-12] * 11, coupled, LOSSLESS_Q, F, block, np.zeros(1))[0]
    assert abs(together[0, 0]) ** 2 + abs(together[1, 0]) ** 2 == pytest.approx(1.0, abs=1e-9)
    assert together[1, 0] == pytest.approx(together[0, 1], abs=1e-12)
    assert abs(np.angle(together[1, 0] / alone[1, 0])) > np.radians(1)


def test_admittance_between_measured_frequencies():
    from model.varactor import over_band
    sampled, band = np.linspace(20e9, 30e9, 11), np.linspace(20e9, 30e9, 41)

    def branch(f):
        return 1 / (20.0 + 1 / (2j * np.pi * np.asarray(f) * 100e-15))

    values = np.stack([branch(sampled), 2 * branch(sampled)], -1)
    assert np.allclose(over_band(values, sampled, band, axis=0), np.stack([branch(band), 2 * branch(band)], -1),
                       rtol=1e-5)
    with pytest.raises(SimulationError):
        over_band(values, sampled[::-1], band, axis=0)
    with pytest.raises(SimulationError):
        over_band(values, sampled, np.linspace(19e9, 30e9, 41), axis=0)


@pytest.mark.parametrize("phase, gain_db, s11_db, expected", [
    (0.3, 0.0, 0.0, (0.3, 0.0, 0.0)),
    (-0.3, 0.02, 0.0, (0.3, 0.02, 0.0)),
    (0.0, -0.05, 0.1, (0.0, 0.05, 0.1)),
])
def test_split_differences_take_the_worst_code_either_way(phase, gain_db, s11_db, expected):
    from model.bench import split_differences
    whole_s21 = np.exp(-1j * np.radians([10.0, 100.0, 200.0])) * 0.3
    whole_s11 = np.array([0.1, 0.2, 0.15])
    change = np.array([0.0, 1.0, 0.5])
    split_s21 = whole_s21 * 10 ** (change * gain_db / 20) * np.exp(1j * np.radians(change * phase))
    split_s11 = whole_s11 * 10 ** (change * s11_db / 20)
    for first, second in (((whole_s11, whole_s21), (split_s11, split_s21)),
                          ((split_s11, split_s21), (whole_s11, whole_s21))):
        figures = split_differences(first, second)
        assert figures["s21_phase_diff_max_deg"] == pytest.approx(expected[0], abs=1e-9)
        assert figures["s21_db_diff_max"] == pytest.approx(expected[1], abs=1e-9)
        assert figures["s11_db_diff_max"] == pytest.approx(expected[2], abs=1e-9)
    with pytest.raises(SimulationError):
        split_differences((whole_s11, whole_s21), (split_s11[:2], split_s21[:2]))


def test_line_deck_sets_each_bias_on_its_own_node():
    from model import decks
    bias = np.arange(decks.CODES * 8, dtype=float).reshape(decks.CODES, 8) / 1000
    deck = decks.line_deck("header.spice", "cells.spice", "/root", 1.2, bias)
    lines = deck.splitlines()
    for node in decks.BIAS_NODES:
        assert f"vb_{node} {node} 0 0" in lines
    assert "xline rfin rfout vctl vsh vsm vsl 0 tamps_line" in lines
    assert "xdet vdd 0 pdi pdb ib_det rfout vdet tamps_det" in lines
    code = 5
    start = lines.index(f"let code_column = {code} + 0 * real(frequency)")
    alters = [line for line in lines[:start] if line.startswith("alter")][-8:]
    assert alters == [f"alter vb_{node} dc = {value:.9g}" for node, value in zip(decks.BIAS_NODES, bias[code])]
    with pytest.raises(ValueError):
        decks.line_deck("header.spice", "cells.spice", "/root", 1.2, bias[:, :4])


@pytest.mark.parametrize("text", ["", "0 0 1.2 0.35 0.25\n" * 31, "1 0 1.2 0.35 0.25\n" * 32,
                                  "0 0 1.2 0.35\n" * 32])
def test_chain_bias_refuses_short_or_garbled_output(tmp_path, text):
    from model.bench import chain_bias
    (tmp_path / "ctrl_bias.txt").write_text(text)

    class Corner:
        folder = str(tmp_path)

    with pytest.raises(SimulationError):
        chain_bias(Corner(), np.zeros((32, 4)))


def test_chain_bias_joins_levels_and_detector(tmp_path):
    from model.bench import chain_bias
    (tmp_path / "ctrl_bias.txt").write_text("".join(f"{code} 1e-7 1.2 0.35 {0.2 + code / 1000}\n"
                                                    for code in range(32)))

    class Corner:
        folder = str(tmp_path)

    levels = np.column_stack([np.linspace(0.3, 0.9, 32), np.full((32, 3), [0.1, 0.2, 0.3])])
    bias = chain_bias(Corner(), levels)
    assert bias.shape == (32, 8)
    assert np.allclose(bias[:, :4], levels)
    assert bias[7, 7] == pytest.approx(0.207)
