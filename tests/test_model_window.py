import numpy as np
import pytest

from model import window
from model.spice import SimulationError


def test_straight_line_is_even():
    phase = 6.5 * np.arange(32)
    assert window.fit_error(phase) == pytest.approx(0.0, abs=1e-9)
    assert window.step_error(phase) == pytest.approx(0.0, abs=1e-9)


def test_lone_code_off_the_line():
    # code 10 lags 4 deg extra against 7 deg steps: steps of 11 and 3, and 4 (1 - h)^0.5 / 32^0.5 of RMS error
    phase = 7.0 * np.arange(32)
    phase[10] += 4.0
    assert window.step_error(phase) == pytest.approx(4.0 / 7, abs=1e-6)
    assert window.fit_error(phase) == pytest.approx(0.6920, abs=1e-3)


@pytest.mark.parametrize("first,second", [(12.0, 4.0), (4.0, 12.0)])
def test_worst_step_either_order(first, second):
    steps = np.full(31, 7.0)
    steps[3], steps[25], steps[14] = first, second, 5.0
    phase = np.concatenate([[0.0], np.cumsum(steps)])
    assert window.step_error(phase) == pytest.approx(5.0 / 7, abs=1e-6)


def test_place_reads_the_curve():
    # a curve of 300 deg/V placed at 20 mV steps gives 6 deg steps
    curve = np.column_stack([np.linspace(0.1, 1.1, 201), 300 * np.linspace(0.1, 1.1, 201)])
    codes = window.place(curve, 0.3 + 0.02 * np.arange(32))
    assert np.allclose(np.diff(codes[:, 2]), 6.0)
    assert codes[0, 2] == 0


def test_place_off_the_curve_fails():
    curve = np.column_stack([np.linspace(0.1, 0.8, 141), np.linspace(0, 200, 141)])
    with pytest.raises(SimulationError):
        window.place(curve, 0.3 + 0.02 * np.arange(32))


def test_garbled_levels_fail(tmp_path):
    (tmp_path / "ctrl_levels.txt").write_text("".join(f"{k} 0.{k + 30} 0.1 0.2 0.3\n" for k in range(31)) + "31 x 0.1 0.2 0.3\n")
    with pytest.raises(SimulationError):
        window.read_levels(str(tmp_path))


def test_missing_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        window.read_run(str(tmp_path))
