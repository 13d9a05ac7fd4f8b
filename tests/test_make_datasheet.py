import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import make_datasheet as sheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
FREQS = [20e9, 24e9, 30e9]


def sparam_run(top, lag_deg, loss_db, printed_range=None):
    """Run folder whose S21 at every frequency lags code 0 by lag_deg[k] with loss_db[k] of loss."""
    folder = top / "spec" / "sparam" / "tt"
    folder.mkdir(parents=True)
    lines = ["frequency code S_1_1 S_1_1 S_2_1 S_2_1 S_2_2 S_2_2"]
    for k in range(32):
        for f in FREQS:
            s21 = 10 ** (-loss_db[k] / 20) * np.exp(-1j * np.radians(40 + lag_deg[k]))
            lines.append(f"{f:.6e} {k} 0.1 0 {s21.real:.9e} {s21.imag:.9e} 0.1 0")
    (folder / "sparam_sp.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("No. of Data Rows : 3\n")
    span = lag_deg[-1] if printed_range is None else printed_range
    (folder / "post.log").write_text(f"phase_range_deg = {span:.4g}\nil_mean_db = {np.mean(loss_db):.4g}\n"
                                     "s11_max_db = -20\n")
    return top


def test_sparam_phase_and_loss(tmp_path):
    # 7.5 deg a code passes 180 deg, so the phase must be unwrapped over the codes
    lag = 7.5 * np.arange(32)
    loss = np.linspace(5, 9, 32)
    result = sheet.sparam_corner(sparam_run(tmp_path, lag, loss), "tt")
    assert result["lag"][31] == pytest.approx(232.5, abs=0.01)
    assert result["lag"][10] == pytest.approx(75.0, abs=0.01)
    assert result["loss"][0] == pytest.approx(5.0, abs=1e-3)
    assert result["loss"][31] == pytest.approx(9.0, abs=1e-3)


def test_sparam_of_another_run_fails(tmp_path):
    lag = 7.5 * np.arange(32)
    run = sparam_run(tmp_path, lag, np.full(32, 6.0), printed_range=219.2)
    with pytest.raises(sheet.InputError, match="printed"):
        sheet.sparam_corner(run, "tt")


def test_missing_run_fails(tmp_path, capsys):
    out = tmp_path / "doc" / "datasheet.md"
    code = sheet.main(["--run", str(tmp_path / "none"), "--var-run", str(tmp_path / "none_var"),
                       "--records", str(tmp_path / "records"), "--label", "test", "--out", str(out)])
    assert code == 1
    message = capsys.readouterr().err
    assert "values.csv: no such file" in message
    assert "sweep.csv: no such file" in message
    assert not out.exists()


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(sheet.InputError, match="2x2.8"):
        sheet.read_values(CASES / "garbled")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000\nwake_err_mv = 1.0.8\n")
    with pytest.raises(sheet.InputError, match="wake_err_mv"):
        sheet.log_figures(folder)


def test_worst_sample_either_order():
    row = {"name": "testpin", "max": 5, "unit": "mV", "samples": 2, "corners": ["tt"]}
    for order in ([3.0, 6.0], [6.0, 3.0]):
        values = {"testpin": [("tt", i + 1, v, "mV") for i, v in enumerate(order)]}
        line = sheet.characteristic(row, values, {}, "schematic")
        assert line[3] == "6 (not met)"
        assert line[7] == "not met at tt"
    row = {"name": "headroom", "min": 0, "unit": "mV", "samples": 2, "corners": ["tt"]}
    for order in ([13.9, 45.1], [45.1, 13.9]):
        values = {"headroom": [("tt", i + 1, v, "mV") for i, v in enumerate(order)]}
        assert sheet.characteristic(row, values, {}, "schematic")[3] == "13.9"


def test_spiral_by_modified_wheeler():
    # 2 turns of 6 um at 2 um spacing: 57.4 um outside gives 270 pH (worked by hand)
    outer = sheet.spiral(270e-12)
    assert outer == pytest.approx(57.4, abs=0.3)
    inner = outer - 28
    average = (outer + inner) / 2 * 1e-6
    rho = (outer - inner) / (outer + inner)
    assert 2.34 * 4e-7 * math.pi * 4 * average / (1 + 2.75 * rho) == pytest.approx(270e-12, rel=1e-4)
    assert sheet.spiral(123e-12) < outer


def test_supply_slope_across_the_wrap(tmp_path):
    lines = ["process,temp_c,vdd_v,code,freq_ghz,s21_db,s21_deg,s11_db,s22_db"]
    for vdd in (1.08, 1.2, 1.32):
        for code in range(32):
            degrees = (-178 - 2 * code - 12 * (vdd - 1.08) + 180) % 360 - 180
            lines.append(f"tt,27,{vdd},{code},24,-7,{degrees:.5f},-16,-16")
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(lines) + "\n")
    slopes = sheet.supply_slopes(path)
    assert slopes[("tt", 27.0, 0)] == pytest.approx(12.0, abs=1e-3)
    assert slopes[("tt", 27.0, 31)] == pytest.approx(12.0, abs=1e-3)


def test_supply_slope_skips_one_supply_and_needs_tt_at_two(tmp_path):
    def sweep(conditions):
        lines = ["process,temp_c,vdd_v,code,freq_ghz,s21_db,s21_deg,s11_db,s22_db"]
        for process, temp, vdd in conditions:
            for code in range(32):
                lines.append(f"{process},{temp},{vdd},{code},24,-7,{-10 - 2 * code - 12 * vdd:.5f},-16,-16")
        path = tmp_path / "sweep.csv"
        path.write_text("\n".join(lines) + "\n")
        return path

    slopes = sheet.supply_slopes(sweep([("tt", 27, 1.08), ("tt", 27, 1.32), ("ss", -20, 1.08)]))
    assert ("ss", -20.0, 0) not in slopes
    assert slopes[("tt", 27.0, 5)] == pytest.approx(12.0, abs=1e-3)
    with pytest.raises(sheet.InputError):
        sheet.supply_slopes(sweep([("tt", 27, 1.2), ("ss", -20, 1.08), ("ss", -20, 1.32)]))


def test_jitter_in_millidegrees(tmp_path):
    (tmp_path / "jitter.csv").write_text("code,jitter_mdeg\n" + "".join(f"{k},{10 + k}\n" for k in range(32)))
    jitter = sheet.jitter_per_code(tmp_path)
    assert jitter[0] == pytest.approx(0.010)
    assert jitter[31] == pytest.approx(0.041)


def test_spread_worst_either_order(tmp_path):
    for first, second in ((0.5, -1.2), (-1.2, 0.5)):
        lines = ["sample,code,vctl_v,phase_deg,phase_err_deg"]
        for code in range(32):
            lines.append(f"1,{code},0.3,{7 * code},{first}")
            lines.append(f"2,{code},0.3,{7 * code},{second}")
        path = tmp_path / "spread.csv"
        path.write_text("\n".join(lines) + "\n")
        stats = sheet.spread_stats(path)
        assert stats["worst"][5] == pytest.approx(-1.2)
        assert stats["mean"][5] == pytest.approx(-0.35)
        assert stats["sigma"][5] == pytest.approx(1.7 / math.sqrt(2))


def test_jitter_printed_per_code(tmp_path):
    (tmp_path / "run.log").write_text("".join(f"jitter_code{k}_deg = {0.02 + k / 1000}\n" for k in range(32)))
    assert sheet.jitter_per_code(tmp_path)[31] == pytest.approx(0.051)
    (tmp_path / "run.log").write_text("".join(f"jitter_code{k}_deg = 0.02\n" for k in range(31)))
    with pytest.raises(sheet.InputError, match="every code"):
        sheet.jitter_per_code(tmp_path)
