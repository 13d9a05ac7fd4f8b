import json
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


def sparam_run(top, lag_deg, loss_db, printed_range=None, printed_rms=None):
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
    codes = np.arange(32)
    fitted = np.polyval(np.polyfit(codes, lag_deg, 1), codes)
    rms = np.sqrt(np.mean((lag_deg - fitted) ** 2)) if printed_rms is None else printed_rms
    (folder / "post.log").write_text(f"phase_range_deg = {span:.4g}\nil_mean_db = {np.mean(loss_db):.4g}\n"
                                     f"s11_max_db = -20\nphase_rms_error_deg = {rms:.6g}\n")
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


def test_sparam_errors_over_codes(tmp_path):
    # a straight line with code 16 lifted by 3.2 deg: its residual against the fitted line, one step of 10.7 and
    # one of 4.3 deg against a mean of 7.5, and a loss that alternates 6 and 8 dB
    lag = 7.5 * np.arange(32)
    lag[16] += 3.2
    loss = np.where(np.arange(32) % 2, 8.0, 6.0)
    errors = sheet.sparam_corner(sparam_run(tmp_path, lag, loss), "tt")["errors"]
    codes = np.arange(32)
    expected = np.sqrt(np.mean((lag - np.polyval(np.polyfit(codes, lag, 1), codes)) ** 2))
    assert errors["phase_rms"] == pytest.approx(expected, abs=1e-3)
    assert 0.55 < errors["phase_rms"] < 0.6
    assert errors["dnl"] == pytest.approx(3.2 / 7.5, abs=1e-3)
    assert errors["amplitude_rms"] == pytest.approx(1.0, abs=1e-3)
    assert errors["loss_low"] == pytest.approx(6.0, abs=1e-3)
    assert errors["loss_high"] == pytest.approx(8.0, abs=1e-3)


def test_sparam_errors_of_another_run_fail(tmp_path):
    lag = 7.5 * np.arange(32)
    lag[16] += 3.2
    run = sparam_run(tmp_path, lag, np.full(32, 6.0), printed_rms=2.0)
    with pytest.raises(sheet.InputError, match="RMS phase error"):
        sheet.sparam_corner(run, "tt")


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


def test_corners_in_the_order_of_corners_toml():
    assert sheet.CORNERS == ["tt", "slow_cold", "slow_hot", "fast_hot"]
    text = sheet.corner_text()
    assert "slow_hot is ss at 1.08 V and 85 C with res and cap wcs" in text
    assert text.index("slow_cold is") < text.index("slow_hot is") < text.index("fast_hot is")


def test_corners_file_missing_or_garbled(tmp_path):
    with pytest.raises(sheet.InputError, match="no such file"):
        sheet.read_corners(tmp_path / "corners.toml")
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.2.0\n')
    with pytest.raises(sheet.InputError, match="corners.toml"):
        sheet.read_corners(path)
    path.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "tt"\n')
    with pytest.raises(sheet.InputError, match="distinct"):
        sheet.read_corners(path)


def test_slow_hot_column_and_a_gap():
    row = {"name": "phase_range", "min": 180, "unit": "deg", "about": "Phase range, extracted"}
    values = {"phase_range": [("tt", None, 224.4, "deg"), ("slow_hot", None, 204.7, "deg"),
                              ("fast_hot", None, 238.8, "deg")]}
    line = sheet.characteristic(row, values, {"phase_range": {"status": "error"}}, "extracted array")
    assert line == ["Phase range", ">= 180", "deg", "224.4", "not measured", "204.7", "238.8", "extracted array",
                    "not measured at slow_cold"]

    values["phase_range"].append(("slow_cold", None, 204.1, "deg"))
    values["phase_range"][1] = ("slow_hot", None, 171.3, "deg")
    line = sheet.characteristic(row, values, {"phase_range": {"status": "fail"}}, "extracted array")
    assert line[3:7] == ["224.4", "204.1", "171.3 (not met)", "238.8"]
    assert line[-1] == "not met at slow_hot"

    # a report that disagrees with the figures
    with pytest.raises(sheet.InputError, match="report says pass"):
        sheet.characteristic(row, values, {"phase_range": {"status": "pass"}}, "extracted array")


def signoff_run(top, lines, bench="model"):
    """A run folder with values.csv, a passing report and a folder of a command bench."""
    (top / "spec" / bench / "tt").mkdir(parents=True)
    (top / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(l + "\n" for l in lines))
    (top / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {},
                                                 "checks": {"spec": {"items": []}}}))
    return top


def test_characteristics_of_a_four_corner_run(tmp_path):
    config = tmp_path / "signoff.toml"
    config.write_text('[[bench]]\nname = "model"\ncommand = "python3 -m model.bench"\n\n'
                      '[[spec]]\nname = "model_agreement"\nfigure = "model.phase_err_max_deg"\nmax = 5\n'
                      'unit = "deg"\nabout = "Largest difference"\n')
    run = signoff_run(tmp_path / "run", ["model_agreement,tt,0.78,deg,model",
                                         "model_agreement,slow_cold,0.84,deg,model",
                                         "model_agreement,slow_hot,0.6,deg,model",
                                         "model_agreement,fast_hot,0.76,deg,model"])
    values = sheet.read_values(run)
    items, _ = sheet.read_report(run)
    [line] = sheet.characteristics(config, run, values, items, "test run")
    assert line == ["Largest difference", "<= 5", "deg", "0.78", "0.84", "0.6", "0.76", "model, test run", "met"]


def test_values_of_an_unknown_corner_fail(tmp_path):
    run = signoff_run(tmp_path, ["model_agreement,tt,0.78,deg,model", "model_agreement,slow,0.6,deg,model"])
    with pytest.raises(sheet.InputError, match="'slow' is none of the corners tt, slow_cold, slow_hot, fast_hot"):
        sheet.read_values(run)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                  "model_agreement,slow_hot,0.6,deg\n")
    with pytest.raises(sheet.InputError, match="4 fields"):
        sheet.read_values(run)


def test_further_figures_at_four_corners(tmp_path, monkeypatch):
    monkeypatch.setattr(sheet, "FURTHER", [("settle", "vctl_code0_v", "VCTL at code 0", "V")])
    config = tmp_path / "signoff.toml"
    config.write_text('[[bench]]\nname = "settle"\ndeck = "benches/settle.sp"\n')
    run = tmp_path / "run"
    for corner, vctl in (("tt", 0.305), ("slow_hot", 0.2862), ("fast_hot", 0.2392)):
        folder = run / "spec" / "settle" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* cells\n")
        (folder / "run.log").write_text(f"vctl_code0_v = {vctl}\n")
    [line] = sheet.further_figures(config, run, "test run")
    assert line == ["VCTL at code 0", "V", "0.305", "n/a", "0.2862", "0.2392", "schematic, test run"]

    (run / "spec" / "settle" / "slow_hot" / "run.log").write_text("vctl_code0_v = \n")
    with pytest.raises(sheet.InputError, match="slow_hot: no 'vctl_code0_v"):
        sheet.further_figures(config, run, "test run")


def test_worst_sample_either_order():
    row = {"name": "testpin", "max": 5, "unit": "mV", "samples": 2, "corners": ["tt"]}
    for order in ([3.0, 6.0], [6.0, 3.0]):
        values = {"testpin": [("tt", i + 1, v, "mV") for i, v in enumerate(order)]}
        line = sheet.characteristic(row, values, {}, "schematic")
        assert line[3] == "6 (not met)"
        assert line[-1] == "not met at tt"
    row = {"name": "headroom", "min": 0, "unit": "mV", "samples": 2, "corners": ["tt"]}
    for order in ([13.9, 45.1], [45.1, 13.9]):
        values = {"headroom": [("tt", i + 1, v, "mV") for i, v in enumerate(order)]}
        assert sheet.characteristic(row, values, {}, "schematic")[3] == "13.9"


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


def line_runs(top, gds_size, routes, fingers=700):
    """A tamps run with the sparam deck and extracted cells, and a tamps_var run with its size."""
    from model import taper
    run, var_run = top / "run", top / "var_run"
    folder = run / "spec" / "sparam" / "tt"
    folder.mkdir(parents=True)
    cells = taper.design_line(4, 2.2, 1.0)[0]
    deck = [f"x{c + 1} n{c} n{c + 1} tamps_ind l={(L - r) * 1e12:.1f}p lr={r * 1e12:.1f}p"
            for c, (L, r) in enumerate(zip(cells, routes))]
    (folder / "run.sp").write_text("* sparam\n" + "\n".join(deck) + "\n")
    fingers_text = [f"XM{i} N0 N0 VSS VSS sg13_lv_nmos w=2u l=0.19u rfmode=1" for i in range(fingers)]
    (folder / "cells.spice").write_text("\n".join([sheet.EXTRACTED_MARK, ".subckt tamps_var N0 VSS"]
                                                  + fingers_text + [".ends"]) + "\n")
    (var_run / "drc").mkdir(parents=True)
    width, height = gds_size
    (var_run / "report.json").write_text(json.dumps({"checks": {"spec": {"items": []}},
                                                     "figures": {"tamps_var.area_um2": width * height}}))
    (var_run / "drc" / "front.log").write_text(f"design dimensions are {width} um * {height} um\n")
    return run, var_run


def test_area_from_the_floorplan(tmp_path):
    sys.path.insert(0, str(ROOT / "layout"))
    import floorplan
    from model import taper
    from test_floorplan import strip_gds
    xs = [8.0, 56.8, 101.6, 144.1, 184.3, 222.8, 261.2, 299.7, 340.0, 382.4, 427.3, 476.0]
    gds = strip_gds(tmp_path / "strip.gds", 484, 43.4, xs)
    outline, pins = floorplan.read_layout(gds)
    plan = floorplan.place(outline, pins, taper.design_line(4, 2.2, 1.0)[0])
    run, var_run = line_runs(tmp_path, (484, 43.4), plan["cell_inductance"])

    area = sheet.area_comparison(run, var_run, gds)
    assert area["fingers"] == 700 and area["plain_fingers"] == 440
    assert area["plain_array"] == pytest.approx(484 * 43.4 * 440 / 700, rel=1e-6)
    assert area["outline"][0] * area["outline"][1] == pytest.approx(floorplan.bound_area(plan), rel=1e-6)
    assert area["outline"][0] * area["outline"][1] < area["plain_outline"][0] * area["plain_outline"][1]
    assert max(area["spirals"]) < taper.design_line(4, 2.2, 1.0)[0][0]

    # routes typed in for another layout, and a layout that is not the run's
    stale = list(plan["cell_inductance"])
    stale[5] += 2e-12
    run, var_run = line_runs(tmp_path / "stale", (484, 43.4), stale)
    with pytest.raises(sheet.InputError, match="differ"):
        sheet.area_comparison(run, var_run, gds)
    run, var_run = line_runs(tmp_path / "other", (460.6, 170.16), plan["cell_inductance"])
    with pytest.raises(sheet.InputError, match="reported"):
        sheet.area_comparison(run, var_run, gds)
    with pytest.raises(sheet.InputError, match="no such file"):
        sheet.area_comparison(run, var_run, tmp_path / "none.gds")
