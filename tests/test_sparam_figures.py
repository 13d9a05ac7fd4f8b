import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import sparam_figures  # noqa: E402

SCRIPT = ROOT / "benches" / "post" / "sparam_figures.py"
FREQS = np.arange(20e9, 30e9 + 1, 0.25e9)


def write_control(path, levels):
    path.write_text("".join(f"{k} {v:.6f}\n" for k, v in enumerate(levels)))
    return path


def write_sweep(path, shift_deg, s11_db=-20.0, il_db=6.0, worst=None, control=None):
    """Sweep whose S21 at every frequency lags by shift_deg[k] at code k, with VCTL in 16 mV steps unless given."""
    write_control(path.parent / "sparam_vctl.txt", 0.3 + 0.016 * np.arange(32) if control is None else control)
    lines = ["frequency code S_1_1 S_1_1 S_2_1 S_2_1 S_2_2 S_2_2"]
    for k in range(32):
        for f in FREQS:
            s11 = 10 ** (s11_db / 20)
            if worst and worst == (k, f):
                s11 = 10 ** (-8.0 / 20)
            s21 = 10 ** (-il_db / 20) * np.exp(-1j * np.radians(30 + shift_deg[k]))
            lines.append(f"{f:.6e} {k} {s11:.6e} 0 {s21.real:.9e} {s21.imag:.9e} {s11:.6e} 0")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def parse(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_linear_delay(tmp_path):
    # 7 deg per code over 31 codes and 16 mV steps: 217 deg, 0.4375 deg/mV
    result = parse(run(write_sweep(tmp_path / "a.txt", 7.0 * np.arange(32))).stdout)
    assert result["phase_range_deg"] == pytest.approx(217.0, abs=0.01)
    assert result["slope_max_deg_per_mv"] == pytest.approx(0.4375, abs=1e-4)
    assert result["il_mean_db"] == pytest.approx(6.0, abs=1e-3)
    assert result["s11_max_db"] == pytest.approx(-20.0, abs=1e-3)
    assert result["phase_reversals"] == 0


def test_wraps_past_180(tmp_path):
    # 250 deg passes through the angle wrap twice; less delay would give a negative range
    result = parse(run(write_sweep(tmp_path / "a.txt", 250 / 31 * np.arange(32))).stdout)
    assert result["phase_range_deg"] == pytest.approx(250.0, abs=0.01)


def test_advance_is_negative(tmp_path):
    result = parse(run(write_sweep(tmp_path / "a.txt", -5.0 * np.arange(32))).stdout)
    assert result["phase_range_deg"] == pytest.approx(-155.0, abs=0.01)
    assert result["phase_reversals"] == 31


@pytest.mark.parametrize("first,second", [(12.0, 3.0), (3.0, 12.0)])
def test_steepest_step_either_order(tmp_path, first, second):
    steps = np.full(31, 6.0)
    steps[4], steps[20] = first, second
    shift = np.concatenate([[0.0], np.cumsum(steps)])
    result = parse(run(write_sweep(tmp_path / "a.txt", shift)).stdout)
    assert result["slope_max_deg_per_mv"] == pytest.approx(12.0 / 16, abs=1e-4)


@pytest.mark.parametrize("where", [(0, 20e9), (31, 30e9)])
def test_worst_s11_either_end(tmp_path, where):
    result = parse(run(write_sweep(tmp_path / "a.txt", 7.0 * np.arange(32), worst=where)).stdout)
    assert result["s11_max_db"] == pytest.approx(-8.0, abs=1e-3)


def test_reversal_counted(tmp_path):
    shift = 7.0 * np.arange(32)
    shift[10] = shift[9] - 1.0
    result = parse(run(write_sweep(tmp_path / "a.txt", shift)).stdout)
    assert result["phase_reversals"] == 1


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.txt").returncode != 0


def test_garbled_fails(tmp_path):
    path = write_sweep(tmp_path / "a.txt", 7.0 * np.arange(32))
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text))
    assert run(path).returncode != 0


def test_short_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "a.txt", 7.0 * np.arange(32))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: 1 + 20 * len(FREQS)]))
    assert run(path).returncode != 0


def test_slope_uses_the_real_control_step(tmp_path):
    # 7 deg per code everywhere, but one control step is only 8 mV: 0.875 deg/mV there
    levels = 0.3 + 0.016 * np.arange(32)
    levels[13:] -= 0.008
    result = parse(run(write_sweep(tmp_path / "a.txt", 7.0 * np.arange(32), control=levels)).stdout)
    assert result["slope_max_deg_per_mv"] == pytest.approx(7.0 / 8, abs=1e-4)


def test_missing_control_fails(tmp_path):
    path = write_sweep(tmp_path / "a.txt", 7.0 * np.arange(32))
    (tmp_path / "sparam_vctl.txt").unlink()
    assert run(path).returncode != 0


def test_garbled_control_fails(tmp_path):
    path = write_sweep(tmp_path / "a.txt", 7.0 * np.arange(32))
    control = tmp_path / "sparam_vctl.txt"
    control.write_text(control.read_text().replace("0.316000", "0.3x6"))
    assert run(path).returncode != 0


def test_reads_signoff_dir(tmp_path, monkeypatch):
    write_sweep(tmp_path / "sparam_sp.txt", 7.0 * np.arange(32))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sparam_figures.main([]) == 0


def test_straight_line_is_even(tmp_path):
    result = parse(run(write_sweep(tmp_path / "a.txt", 7.0 * np.arange(32))).stdout)
    assert result["phase_rms_error_deg"] == pytest.approx(0.0, abs=1e-6)
    assert result["phase_dnl_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_lone_code_off_the_line(tmp_path):
    # code 10 lags 4 deg extra: its steps are 11 and 3 against a mean of 7, and a lone spike d at code i leaves
    # d^2 (1 - h) of squared residual, h = 1/32 + (10 - 15.5)^2 / 2728
    shift = 7.0 * np.arange(32)
    shift[10] += 4.0
    result = parse(run(write_sweep(tmp_path / "a.txt", shift)).stdout)
    assert result["phase_dnl_lsb"] == pytest.approx(4.0 / 7, abs=1e-3)
    assert result["phase_rms_error_deg"] == pytest.approx(0.6920, abs=1e-3)


def test_compressed_top(tmp_path):
    # 9 deg steps up to code 21, then 2 deg: mean step 209/31, worst the short step
    steps = np.where(np.arange(31) < 21, 9.0, 2.0)
    shift = np.concatenate([[0.0], np.cumsum(steps)])
    result = parse(run(write_sweep(tmp_path / "a.txt", shift)).stdout)
    assert result["phase_dnl_lsb"] == pytest.approx(1 - 2.0 * 31 / 209, abs=1e-3)
    assert result["phase_range_deg"] == pytest.approx(209.0, abs=0.01)


@pytest.mark.parametrize("first,second", [(12.0, 4.0), (4.0, 12.0)])
def test_worst_step_either_order(tmp_path, first, second):
    # deviations +5, -3 and -2 keep the mean at 7, so the 12 deg step is the worst wherever it sits
    steps = np.full(31, 7.0)
    steps[3], steps[25], steps[14] = first, second, 5.0
    shift = np.concatenate([[0.0], np.cumsum(steps)])
    result = parse(run(write_sweep(tmp_path / "a.txt", shift)).stdout)
    assert result["phase_dnl_lsb"] == pytest.approx(5.0 / 7, abs=1e-3)


def test_flat_phase_fails(tmp_path):
    shift = np.zeros(32)
    shift[5:] = 0.5
    shift[20:] = 0.0
    assert run(write_sweep(tmp_path / "a.txt", shift)).returncode != 0
