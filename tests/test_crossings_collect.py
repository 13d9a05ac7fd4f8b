import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))
import collect  # noqa: E402

ROWS = """
[[spec]]
name = "varactor_ratio"
figure = "varactor.ratio"
min = 1.85

[[spec]]
name = "cv_slope"
figure = "varactor.cv_slope_max"
max = 3
"""


def write_run(tmp_path, run_log, verdicts, exit_status="0"):
    (tmp_path / "rows.toml").write_text(ROWS)
    log = tmp_path / "ff_85c_108v_varactor.log"
    log.write_text(
        "# crossing ff_85c_108v\n# bench varactor\n# command signoff sim signoff/tamps.toml varactor\n"
        "varactor fast_hot vdd=1.08: ratio=1.9\n" + verdicts + f"Not a sign-off.\n# exit {exit_status}\n"
    )
    run_dir = tmp_path / "ff_85c_108v_varactor" / "spec" / "varactor" / "fast_hot_vdd_1.08"
    run_dir.mkdir(parents=True)
    (run_dir / "run.log").write_text(run_log)
    return str(tmp_path / "rows.toml"), str(log)


MET = (
    "row varactor_ratio, met on the schematic: 1.9 (at least 1.85) at fast_hot\n"
    "row cv_slope, met on the schematic: 2.5 (at most 3) at fast_hot\n"
)


def test_figures_and_met_rows(tmp_path):
    rows, log = write_run(tmp_path, "Doing analysis at TEMP = 85.0 and TNOM = 27.0\nratio = 1.9\n", MET)
    (Path(log[: -len(".log")]) / "spec" / "varactor" / "fast_hot_vdd_1.08" / "post.log").write_text("cv_slope_max = 2.5\n")
    lines, failures = collect.table(rows, [log])
    assert failures == 0
    assert lines[2].startswith("| ff, 1.08 V, 85 C | varactor | ")
    assert "ratio 1.9" in lines[2] and "cv_slope_max 2.5" in lines[2]
    assert "met varactor_ratio: 1.9 (at least 1.85)<br>met cv_slope: 2.5 (at most 3) |" in lines[2]


def test_missed_row_keeps_the_numbers(tmp_path):
    verdicts = MET.replace("met on the schematic: 1.9", "missed on the schematic: 1.77")
    rows, log = write_run(tmp_path, "ratio = 1.77\ncv_slope_max = 2.5\n", verdicts, exit_status="1")
    lines, failures = collect.table(rows, [log])
    assert failures == 1
    assert "missed varactor_ratio: 1.77 (at least 1.85)" in lines[2]
    assert "exited" not in lines[2]


def test_garbled_or_missing_figure_fails(tmp_path):
    rows, log = write_run(tmp_path, "ratio = 1.9x\n", MET)
    lines, failures = collect.table(rows, [log])
    assert failures == 2
    assert "missed varactor_ratio: ratio not read" in lines[2]
    assert "missed cv_slope: cv_slope_max not read" in lines[2]


def test_row_without_verdict_fails(tmp_path):
    rows, log = write_run(tmp_path, "ratio = 1.9\ncv_slope_max = 2.5\n", MET.splitlines(True)[0])
    lines, failures = collect.table(rows, [log])
    assert failures == 1
    assert "missed cv_slope: no verdict from signoff" in lines[2]


def test_missing_log_and_failed_run_fail(tmp_path):
    rows, log = write_run(tmp_path, "ratio = 1.9\ncv_slope_max = 2.5\n", MET, exit_status="1")
    lines, failures = collect.table(rows, [log, str(tmp_path / "ff_85c_108v_detector.log")])
    assert failures == 2
    assert "missed: the run exited with 1" in lines[2]
    assert "missed: no log" in lines[3]


def test_every_printed_value_is_kept():
    figures = collect.read_figures("pm_deg = 50\npm_deg = 40\nvtmp                =  2.6e-01 from= 1e-07\n")
    assert figures == {"pm_deg": [50.0, 40.0]}
    assert math.isnan(collect.read_figures("x = inf\n")["x"][0])


def test_unfinished_run_fails(tmp_path):
    rows, log = write_run(tmp_path, "ratio = 1.9\ncv_slope_max = 2.5\n", MET)
    (tmp_path / "ff_85c_108v_sparam.log.tmp").write_text("# crossing ff_85c_108v\n")
    lines, failures = collect.table(rows, [str(tmp_path / "ff_85c_108v_sparam.log")])
    assert failures == 1
    assert "missed: the run has not ended" in lines[2]


def crossing_names():
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line.startswith("CROSSINGS :="):
            return line.partition(":=")[2].split()
    raise AssertionError("no CROSSINGS line in the Makefile")


def test_every_crossing_has_a_label_and_its_own_command():
    names = crossing_names()
    assert "ff_85c_108v" in names and "ss_85c" not in names
    for name in names:
        assert name in collect.CROSSINGS
        show = f"show: ; @echo '$(call sim_of,{name}_startup)'"
        result = subprocess.run(
            ["make", "-s", "--no-print-directory", "-C", str(ROOT), "--eval", show, "show"],
            capture_output=True, text=True, check=True,
        )
        command = result.stdout.strip()
        assert command.startswith("signoff sim -j 1 crossings/tamps_crossings.toml startup --corner "), command
        assert command.endswith(f"--out build/crossings/{name}_startup")
