"""Writes the TAMPS datasheet and its plots from recorded signoff runs and the model's records."""
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
import floorplan  # noqa: E402
import sparam_figures  # noqa: E402
from model import taper  # noqa: E402

CORNERS_FILE = ROOT / "signoff" / "corners.toml"
CODES = 32
F_CENTRE = 24e9
PLOT_SIZE = (4.8, 3.0)
PLOT_DPI = 120
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
EXTRACTED_MARK = "* tamps_var, extracted by the project"

# macro pins, in the order of the tamps subcircuit
PINS = [
    ("RFIN", ["RFIN"], "in/out", "RF, 50 ohm", "RF port, DC-blocked inside (the line is reciprocal)"),
    ("RFOUT", ["RFOUT"], "in/out", "RF, 50 ohm", "RF port, DC-blocked inside, with the detector tap"),
    ("VDD", ["VDD"], "supply", "1.08 to 1.32 V", "supply of every block, to which the DAC is ratiometric"),
    ("VSS", ["VSS"], "supply", "ground", "ground, RF return and substrate"),
    ("CODE[4:0]", ["CODE0", "CODE1", "CODE2", "CODE3", "CODE4"], "in", "CMOS",
     "phase code, where 0 gives the least delay and 31 the most"),
    ("PD", ["PD"], "in", "CMOS", "1 puts the macro in power-down"),
    ("TEST", ["TEST"], "in", "CMOS", "1 enters test mode, with VCTL driven onto ATEST"),
    ("TCLK", ["TCLK"], "in", "CMOS", "test clock of the sequencer"),
    ("ATEST", ["ATEST"], "out", "analog", "follower output in test mode and high impedance otherwise "
     "(tester load 50 pF and 1 Mohm)"),
    ("VDET", ["VDET"], "out", "analog", "detector output, rising with the power at RFOUT (load 1 pF)"),
]

# The detector bench holds each input level for 40 ns and reads VDET 20 to 30 ns after the step, on a staircase
# that has not settled, so its figures say so.
DETECTOR_READ = "each level read 20 to 30 ns after its 1 dB step, before VDET has settled"
# words added to a row's own description, by row name
ROW_NOTES = {"detector_monotonic": DETECTOR_READ}

# bench figures that no row names, for the table of further figures
FURTHER = [
    ("settle", "vctl_code0_v", "VCTL at code 0", "V"),
    ("settle", "vctl_code31_v", "VCTL at code 31", "V"),
    ("settle", "level_err_mv", "Error of VSL, VSM and VSH 250 ns after a wake or a full-scale step", "mV"),
    ("power", "active_mw", "Supply power in normal operation, test mode off", "mW"),
    ("power", "pd_ua", "Supply current in power-down", "uA"),
    ("varactor_range", "c_code0_ff", "N0 bank capacitance at 24 GHz, code 0", "fF"),
    ("varactor_range", "c_code31_ff", "N0 bank capacitance at 24 GHz, code 31", "fF"),
    ("varactor_range", "q_code0", "N0 bank Q at 24 GHz, code 0", "-"),
    ("varactor_range", "q_code31", "N0 bank Q at 24 GHz, code 31", "-"),
    ("buffer_loop", "ugf_code16_mhz", "Buffer loop unity-gain frequency, code 16", "MHz"),
    ("follower_loop", "ugf_khz", "Follower loop unity-gain frequency, 50 pF tester load", "kHz"),
    ("detector", "vdet_span_mv", "VDET span over 12 dB of input (-16 to -4 dBm at 24 GHz), " + DETECTOR_READ, "mV"),
    ("detector", "supply_ua", "Detector supply current", "uA"),
]


def span(values):
    low, high = f"{min(values):.0f}", f"{max(values):.0f}"
    return low if low == high else f"{low} to {high}"


class InputError(Exception):
    pass


def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file ({what})")
    return path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not finite")
    return value


def read_corners(path=CORNERS_FILE):
    """The [[corner]] tables of the corners file, in the order written there."""
    with open(need_file(path, "corners"), "rb") as handle:
        try:
            corners = tomllib.load(handle).get("corner", [])
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"{path}: {error}")
    names = [c.get("name") for c in corners]
    if not names or None in names or len(set(names)) != len(names):
        raise InputError(f"{path}: corners {names}, expected one or more with distinct names")
    return corners


CORNERS = [c["name"] for c in read_corners()]


def fmt(value, digits=4):
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


# configuration and limits

def load_config(path):
    """The [[spec]] rows and [[bench]] entries of a configuration with everything it includes."""
    path = need_file(path, "signoff configuration")
    with open(path, "rb") as handle:
        try:
            config = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"{path}: {error}")
    rows, benches = [], {}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_rows, more_benches = load_config(ROOT / include)
        rows += more_rows
        benches.update(more_benches)
    rows += config.get("spec", [])
    for bench in config.get("bench", []):
        benches[bench["name"]] = bench
    return rows, benches


def corner_text(path=CORNERS_FILE):
    words = []
    for corner in read_corners(path):
        name = corner["name"]
        text = f"{name} is {corner['process']} at {fmt(corner['vdd'])} V and {fmt(corner['temp'])} C"
        passives = [k for k in ("res", "cap") if k in corner]
        if passives and len({corner[k] for k in passives}) == 1:
            text += f" with {' and '.join(passives)} {corner[passives[0]]}"
        elif passives:
            text += " with " + " and ".join(f"{k} {corner[k]}" for k in passives)
        words.append(text)
    return ", ".join(words[:-1]) + " and " + words[-1]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {fmt(row['min'])}")
    if "max" in row:
        parts.append(f"<= {fmt(row['max'])}")
    if not parts:
        raise InputError(f"row {row['name']} has neither min nor max")
    return " and ".join(parts)


def meets(row, value):
    return value >= row.get("min", -math.inf) and value <= row.get("max", math.inf)


def worse(row, a, b):
    """The worse of two values against the row's limit."""
    if "min" in row and "max" not in row:
        return min(a, b)
    if "max" in row and "min" not in row:
        return max(a, b)
    centre = (row["min"] + row["max"]) / 2
    return a if abs(a - centre) >= abs(b - centre) else b


# signoff run folders

def read_values(run):
    """values.csv as row name -> list of (corner, sample or None, value, unit)."""
    path = need_file(Path(run) / "spec" / "values.csv", "figures of the signoff run")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path}: header {header} is not row,where,value,unit,netlist")
        for line_number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise InputError(f"{path}:{line_number}: {len(fields)} fields, expected 5")
            row, where, text, unit, _ = fields
            match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
            if not match:
                raise InputError(f"{path}:{line_number}: '{where}' is not a corner or a sample")
            if match.group(1) not in CORNERS:
                raise InputError(f"{path}:{line_number}: '{where}' is none of the corners {', '.join(CORNERS)}")
            sample = int(match.group(2)) if match.group(2) else None
            values.setdefault(row, []).append(
                (match.group(1), sample, number(text, f"{path}:{line_number}"), unit))
    return values


def read_report(run):
    path = need_file(Path(run) / "report.json", "signoff report")
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        figures = report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{path}: not a signoff report ({error})")
    return items, figures


def read_verdict(run):
    path = need_file(Path(run) / "report.json", "signoff report")
    try:
        return json.loads(path.read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{path}: no verdict ({error})")


def run_folders(run, bench):
    top = Path(run) / "spec" / bench
    if not top.is_dir():
        raise InputError(f"{top}: no such folder (the {bench} bench's runs)")
    folders = sorted(p for p in top.iterdir() if p.is_dir())
    if not folders:
        raise InputError(f"{top}: no run folder")
    return folders


def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise InputError(f"{folder}: no such folder (the {bench} bench at {corner})")
    return folder


def log_figures(folder):
    """The 'name = number' lines of a run's logs; a name printed twice with two values is an error."""
    figures = {}
    # a deck bench logs to run.log (and its script to post.log), a command bench to command.log
    main_log = folder / "command.log" if (folder / "command.log").exists() else folder / "run.log"
    logs = [main_log] + ([folder / "post.log"] if (folder / "post.log").exists() else [])
    for path in logs:
        need_file(path, "run log")
        for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            value = number(text, f"{path}:{line_number} ({name})")
            if name in figures and figures[name] != value:
                raise InputError(f"{path}:{line_number}: {name} printed twice, {figures[name]} and {value}")
            figures[name] = value
    return figures


def bench_source(run, bench, entry):
    """Which netlist a bench simulated: the extracted array, the schematic, the model or a logic tool."""
    if "command" in entry:
        sources = {"model": "model", "model_dac": "schematic", "logic": "Icarus", "flow": "OpenROAD"}
        if bench not in sources:
            raise InputError(f"bench {bench}: a command bench of unknown kind")
        return sources[bench]
    kinds = set()
    for folder in run_folders(run, bench):
        cells = need_file(folder / "cells.spice", "cells of the run")
        text = cells.read_text()
        kinds.add("extracted array" if EXTRACTED_MARK in text.splitlines()[:5] else "schematic")
    if len(kinds) != 1:
        raise InputError(f"bench {bench}: its runs simulated different netlists")
    return kinds.pop()


# electrical characteristics

def characteristic(row, values, items, source):
    """One table row: worst value per corner, source and status."""
    name = row["name"]
    entries = values.get(name, [])
    item = items.get(name)
    corners = row.get("corners", CORNERS)
    samples = row.get("samples")
    cells, missed, unmeasured = {}, [], []
    for corner in CORNERS:
        found = [v for c, s, v, u in entries if c == corner]
        if corner not in corners:
            if found:
                raise InputError(f"row {name}: a figure at {corner}, which the row does not name")
            cells[corner] = "n/a"
            continue
        if not found:
            unmeasured.append(corner)
            cells[corner] = "not measured"
            continue
        if samples and len(found) != samples:
            raise InputError(f"row {name}: {len(found)} samples at {corner}, expected {samples}")
        worst = found[0]
        for v in found[1:]:
            worst = worse(row, worst, v)
        cells[corner] = fmt(worst) if meets(row, worst) else f"{fmt(worst)} (not met)"
        if not meets(row, worst):
            missed.append(corner)
    units = {u for c, s, v, u in entries}
    if entries and units != {row.get("unit", "")}:
        raise InputError(f"row {name}: unit {sorted(units)} in the run, '{row.get('unit', '')}' in the row")

    if unmeasured and len(unmeasured) == len([c for c in CORNERS if c in corners]):
        status = "not measured"
        if item and item.get("pending"):
            status += f" ({item['pending']})"
    elif unmeasured:
        status = "not measured at " + ", ".join(unmeasured)
    elif missed:
        status = "not met at " + ", ".join(missed)
    else:
        status = "met"
    if row.get("stretch"):
        status += " (stretch row)"

    if item and not row.get("stretch"):
        judged = item["status"] == "pass"
        if judged != (status == "met"):
            raise InputError(f"row {name}: the report says {item['status']}, its figures say '{status}'")
    about = re.sub(r", (extracted|transistors)$", "", row.get("about", name))
    if name in ROW_NOTES:
        about += f", {ROW_NOTES[name]}"
    if samples:
        about += f" (worst of {samples} mismatch samples)"
    return ([about, limit_text(row), row.get("unit", "-")] + [cells[c] for c in CORNERS]
            + [source or "no run", status])


def characteristics(config, run, values, items, label):
    rows, benches = load_config(config)
    table = []
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if figure in ("area_um2", "width_um", "height_um"):
            source = "layout"
        elif bench in benches and (Path(run) / "spec" / bench).is_dir():
            source = bench_source(run, bench, benches[bench])
        elif values.get(row["name"]):
            raise InputError(f"row {row['name']}: figures in the run but no run folder of bench {bench}")
        else:
            source = ""
        line = characteristic(row, values, items, source)
        if line[-2] != "no run":
            line[-2] += f", {label}"
        table.append(line)
    return table


def further_figures(config, run, label):
    _, benches = load_config(config)
    table = []
    for bench, name, about, unit in FURTHER:
        if bench not in benches:
            raise InputError(f"bench {bench} is not in {config}")
        source = bench_source(run, bench, benches[bench])
        cells = []
        for corner in CORNERS:
            folder = Path(run) / "spec" / bench / corner
            if not folder.is_dir():
                cells.append("n/a")
                continue
            figures = log_figures(folder)
            if name not in figures:
                raise InputError(f"{folder}: no '{name} = ...' line in its logs")
            cells.append(fmt(figures[name]))
        table.append([about, unit] + cells + [f"{source}, {label}"])
    return table


# S-parameter sweep

def sparam_corner(run, corner):
    folder = corner_folder(run, "sparam", corner)
    freq, code, s11, s21 = sparam_figures.read_sweep(str(need_file(folder / "sparam_sp.txt", "S-parameter sweep")))
    grid, s11_table = sparam_figures.arrange(freq, code, s11)
    _, s21_table = sparam_figures.arrange(freq, code, s21)
    centre = int(np.argmin(np.abs(grid - F_CENTRE)))
    if abs(grid[centre] - F_CENTRE) > 1e6:
        raise InputError(f"{folder}: no point at 24 GHz")
    phase = np.degrees(np.unwrap(np.angle(s21_table[:, centre])))
    lag = phase[0] - phase
    loss = -20 * np.log10(np.abs(s21_table[:, centre]))

    # the bench's own figures must agree with what is read here, to catch a file of another run
    printed = log_figures(folder)
    for name in ("phase_range_deg", "il_mean_db", "s11_max_db", "phase_rms_error_deg"):
        if name not in printed:
            raise InputError(f"{folder}: no '{name} = ...' line in its logs")
    if abs(printed["phase_range_deg"] - lag[-1]) > 1e-3 * abs(lag[-1]) + 0.05:
        raise InputError(f"{folder}: phase range {lag[-1]:.2f} deg read, {printed['phase_range_deg']} printed")
    if abs(printed["il_mean_db"] - loss.mean()) > 1e-3 * loss.mean() + 0.005:
        raise InputError(f"{folder}: mean loss {loss.mean():.3f} dB read, {printed['il_mean_db']} printed")

    # errors over the codes at 24 GHz, as an array's calibration sees them
    errors = dict(phase_rms=sparam_figures.fit_error(lag), dnl=sparam_figures.step_error(lag),
                  amplitude_rms=float(np.sqrt(np.mean((loss - loss.mean()) ** 2))),
                  loss_low=float(loss.min()), loss_high=float(loss.max()))
    if abs(printed["phase_rms_error_deg"] - errors["phase_rms"]) > 1e-3 * errors["phase_rms"] + 0.005:
        raise InputError(f"{folder}: RMS phase error {errors['phase_rms']:.3f} deg read, "
                         f"{printed['phase_rms_error_deg']} printed")
    return dict(grid=grid, s11=s11_table, s21=s21_table, lag=lag, loss=loss, range=lag[-1], printed=printed,
                errors=errors)


# model bench and records

def model_corner(run, corner):
    folder = corner_folder(run, "model", corner)
    figures = log_figures(folder)
    names = ["phase_err_max_deg", "phase_range_deg", "il_mean_db", "s11_max_db", "inl_max_lsb"]
    missing = [n for n in names if n not in figures]
    if "jitter_max_deg" in figures:
        jitter_max = figures["jitter_max_deg"]
    elif "jitter_max_mdeg" in figures:
        jitter_max = figures["jitter_max_mdeg"] / 1000
    else:
        missing.append("jitter_max_deg or jitter_max_mdeg")
    if missing:
        raise InputError(f"{folder}: no line for {', '.join(missing)} in its logs")
    result = {n: figures[n] for n in names}
    result["jitter_max_mdeg"] = jitter_max * 1000
    result["jitter_deg"] = jitter_per_code(folder)
    if abs(result["jitter_deg"].max() - jitter_max) > 1e-3 * jitter_max + 1e-9:
        raise InputError(f"{folder}: largest jitter per code {result['jitter_deg'].max()} deg, "
                         f"{jitter_max} deg printed")
    return result


def jitter_per_code(folder):
    """Phase jitter per code in deg, from the model's per-code file (columns code and jitter_deg or jitter_mdeg)
    or else from its printed jitter_codeK_deg or jitter_codeK_mdeg lines."""
    files = sorted(p for p in folder.iterdir() if "jitter" in p.name and p.suffix in (".csv", ".txt"))
    if not files:
        figures = log_figures(folder)
        for unit, scale in (("deg", 1), ("mdeg", 1000)):
            names = [f"jitter_code{k}_{unit}" for k in range(CODES)]
            if all(n in figures for n in names):
                return np.array([figures[n] / scale for n in names])
    if len(files) != 1:
        raise InputError(f"{folder}: {len(files)} per-code jitter files (*jitter*.csv), expected one, and no "
                         f"jitter_codeK_deg or jitter_codeK_mdeg line for every code")
    table = read_table(files[0])
    column = "jitter_deg" if "jitter_deg" in table else "jitter_mdeg" if "jitter_mdeg" in table else None
    if column is None or "code" not in table:
        raise InputError(f"{files[0]}: columns code and jitter_deg or jitter_mdeg expected")
    codes = table["code"].astype(int)
    if sorted(codes.tolist()) != list(range(CODES)):
        raise InputError(f"{files[0]}: codes 0 to {CODES - 1} expected, once each")
    jitter = np.empty(CODES)
    jitter[codes] = table[column] / (1000 if column == "jitter_mdeg" else 1)
    return jitter


def read_table(path, text_columns=()):
    """A CSV file with a header as column name -> array; every other column must be numeric."""
    path = need_file(path, "record")
    with open(path, newline="") as handle:
        sample = handle.read(4096)
        handle.seek(0)
        delimiter = "," if "," in sample.splitlines()[0] else None
        if delimiter:
            lines = list(csv.reader(handle))
        else:
            lines = [line.split() for line in handle]
    lines = [line for line in lines if line]
    if len(lines) < 2:
        raise InputError(f"{path}: no data")
    header = [h.strip() for h in lines[0]]
    columns = {h: [] for h in header}
    for line_number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise InputError(f"{path}:{line_number}: {len(fields)} fields, expected {len(header)}")
        for h, text in zip(header, fields):
            columns[h].append(text.strip() if h in text_columns else number(text, f"{path}:{line_number} ({h})"))
    return {h: np.array(v) for h, v in columns.items()}


def record_origin(path):
    """Command and date of a record, from its Markdown note: a `make ...` command and an ISO date."""
    path = need_file(path, "record note")
    text = path.read_text()
    command = re.search(r"`((?:make|python3?|signoff) [^`]+)`", text)
    date = re.search(r"\b(\d{4}-\d{2}-\d{2}(?:[ T]\d{2}:\d{2}(?::\d{2})?(?: ?UTC|Z)?)?)\b", text)
    if not command or not date:
        raise InputError(f"{path}: the command (in backquotes) and the date (YYYY-MM-DD) of the record are missing")
    return f"`{command.group(1)}` of {date.group(1)}"


def supply_slopes(path):
    """Slope of the S21 phase lag at 24 GHz against VDD, per process, temperature and code, in deg/V."""
    table = read_table(path, text_columns=("process",))
    needed = ["process", "temp_c", "vdd_v", "code", "freq_ghz", "s21_db", "s21_deg", "s11_db", "s22_db"]
    missing = [n for n in needed if n not in table]
    if missing:
        raise InputError(f"{path}: columns {', '.join(missing)} missing")
    pick = np.abs(table["freq_ghz"] - F_CENTRE / 1e9) < 1e-3
    if not pick.any():
        raise InputError(f"{path}: no row at 24 GHz")
    slopes = {}
    keys = sorted({(p, t, int(c)) for p, t, c in zip(table["process"][pick], table["temp_c"][pick],
                                                      table["code"][pick])})
    for process, temp, code in keys:
        rows = pick & (table["process"] == process) & (table["temp_c"] == temp) & (table["code"] == code)
        vdd = table["vdd_v"][rows]
        order = np.argsort(vdd)
        vdd = vdd[order]
        if len(set(vdd.tolist())) != len(vdd):
            raise InputError(f"{path}: {process}, {temp} C, code {code}: a supply appears twice")
        if len(vdd) < 2:
            continue  # this condition was swept at one supply only
        lag = -np.unwrap(np.radians(table["s21_deg"][rows][order]))
        slopes[(process, temp, code)] = float(np.polyfit(vdd, np.degrees(lag), 1)[0])
    for process, temp in {k[:2] for k in slopes}:
        if {k[2] for k in slopes if k[:2] == (process, temp)} != set(range(CODES)):
            raise InputError(f"{path}: {process}, {temp:g} C: codes 0 to {CODES - 1} expected at 24 GHz")
    if not any(k[0] == "tt" for k in slopes):
        raise InputError(f"{path}: no process tt condition swept at two or more supplies")
    return slopes


def spread_stats(path):
    table = read_table(path)
    needed = ["sample", "code", "vctl_v", "phase_deg", "phase_err_deg"]
    missing = [n for n in needed if n not in table]
    if missing:
        raise InputError(f"{path}: columns {', '.join(missing)} missing")
    samples = sorted(set(table["sample"].astype(int).tolist()))
    if len(samples) < 2:
        raise InputError(f"{path}: two or more mismatch samples expected")
    errors = np.empty((len(samples), CODES))
    for i, sample in enumerate(samples):
        rows = table["sample"].astype(int) == sample
        codes = table["code"][rows].astype(int)
        if sorted(codes.tolist()) != list(range(CODES)):
            raise InputError(f"{path}: sample {sample} does not hold codes 0 to {CODES - 1} once each")
        errors[i, codes] = table["phase_err_deg"][rows]
    worst = errors[np.abs(errors).argmax(axis=0), np.arange(CODES)]
    return dict(samples=len(samples), mean=errors.mean(axis=0), sigma=errors.std(axis=0, ddof=1), worst=worst)


# area

def drawn_array(var_run):
    """Width, height and area of the drawn array from the tamps_var run."""
    _, figures = read_report(var_run)
    if "tamps_var.area_um2" not in figures:
        raise InputError(f"{var_run}/report.json: no tamps_var.area_um2")
    area = float(figures["tamps_var.area_um2"])
    log = need_file(Path(var_run) / "drc" / "front.log", "DRC log with the design dimensions")
    match = re.search(r"design dimensions are ([\d.]+) \S+ \* ([\d.]+) \S+", log.read_text(errors="replace"))
    if not match:
        raise InputError(f"{log}: no line with the design dimensions")
    width, height = float(match.group(1)), float(match.group(2))
    if abs(width * height - area) > 1e-3 * area:
        raise InputError(f"{var_run}: {width} x {height} um is not the reported {area} um2")
    return width, height, area


def line_of_run(run):
    """Cell inductances (spiral and routes), route inductances and drawn finger count of the sparam bench at tt."""
    folder = corner_folder(run, "sparam", "tt")
    deck = need_file(folder / "run.sp", "deck of the run").read_text()
    found = re.findall(r"^x\d+ n\d+ n\d+ tamps_ind l=([\d.]+)p(?: lr=([\d.]+)p)?\s*$", deck, re.M)
    if len(found) != taper.CELLS:
        raise InputError(f"{folder}/run.sp: {len(found)} line inductors found, expected {taper.CELLS}")
    inductances = [(float(spiral) + float(route or 0)) * 1e-12 for spiral, route in found]
    routes = [float(route or 0) * 1e-12 for _, route in found]
    cells = need_file(folder / "cells.spice", "cells of the run").read_text()
    body = re.search(r"^\.subckt tamps_var .*?^\.ends", cells, re.M | re.S)
    if not body or EXTRACTED_MARK not in cells:
        raise InputError(f"{folder}/cells.spice: no extracted tamps_var")
    fingers = len(re.findall(r"sg13_lv_nmos .*rfmode=1", body.group(0)))
    return inductances, routes, fingers


def taper_of(inductances):
    """m and k_max (in steps of 0.01) whose design_line is nearest the run's inductances, within 1 pH."""
    error, m, k = min((np.max(np.abs(taper.design_line(m, k, 1.0)[0] - inductances)), m, round(float(k), 2))
                      for m in range(1, taper.CELLS // 2 + 1) for k in np.arange(1.0, 3.5001, 0.01))
    if error > 1e-12:
        raise InputError("the run's line inductances match no taper of model/taper.py within 1 pH")
    return m, k


def area_comparison(run, var_run, gds):
    width, height, area = drawn_array(var_run)
    inductances, routes, fingers = line_of_run(run)
    m, k = taper_of(np.array(inductances))
    tapered_l, tapered_c = taper.design_line(m, k, 1.0)
    drawn_fingers, _ = taper.quantise(tapered_c)
    if sum(drawn_fingers) != fingers:
        raise InputError(f"the run's array has {fingers} fingers, model/taper.py sizes {sum(drawn_fingers)}")
    try:
        outline, pins = floorplan.read_layout(gds)
        plan = floorplan.place(outline, pins, inductances)
        plain, plain_fingers = floorplan.twin(fingers, outline, pins)
    except (floorplan.FloorplanError, ValueError) as error:
        raise InputError(f"floorplan: {error}")
    gds_area = (outline[2] - outline[0]) * (outline[3] - outline[1])
    if abs(gds_area - area) > 1e-3 * area:
        raise InputError(f"{gds}: outline of {gds_area:.0f} um2, the tamps_var run reported {area:.0f} um2")
    drift = max(abs(a - b) for a, b in zip(routes, plan["cell_inductance"]))
    if drift > 0.5e-12:
        raise InputError(f"the run's route inductances (lr) differ from the floorplan of {gds} by up to "
                         f"{drift * 1e12:.1f} pH")
    spirals = [L - r for L, r in zip(inductances, plan["cell_inductance"])]
    plain_spirals = [L - r for L, r in zip(plain["cells"], plain["cell_inductance"])]
    x0, y0, x1, y1 = plan["bound"]
    px0, py0, px1, py1 = plain["bound"]
    sx0, sy0, sx1, sy1 = plain["outline"]
    return dict(width=width, height=height, area=area, m=m, k=k, inductances=inductances, fingers=fingers,
                spirals=spirals, plain_spirals=plain_spirals, plain_l=plain["cells"][0],
                plain_fingers=plain_fingers, plain_array=(sx1 - sx0) * (sy1 - sy0), plain_strip=(sx1 - sx0, sy1 - sy0),
                tapered_ind=sum(taper.footprint(L) for L in spirals),
                plain_ind=sum(taper.footprint(L) for L in plain_spirals),
                outline=(x1 - x0, y1 - y0), plain_outline=(px1 - px0, py1 - py0),
                routes=plan["cell_length"], plain_routes=plain["cell_length"],
                sum_ratio=taper.taper_area(m, k) / taper.CELLS)


# settle waveforms

def settle_trace(run, corner, name):
    folder = corner_folder(run, "settle", corner)
    table = read_table(need_file(folder / f"settle_{name}.txt", f"VCTL after the {name}"))
    if set(table) != {"time", "vctl"}:
        raise InputError(f"{folder}/settle_{name}.txt: columns time and vctl expected")

    # both windows end at code 31, which the bench prints, so a trace of another run shows
    final = log_figures(folder).get("vctl_code31_v")
    if final is None:
        raise InputError(f"{folder}: no 'vctl_code31_v = ...' line in its logs")
    if abs(table["vctl"][-1] - final) > 2e-3:
        raise InputError(f"{folder}/settle_{name}.txt: ends at {table['vctl'][-1]:.4f} V, the bench printed "
                         f"{final} V for code 31")
    return table["time"], table["vctl"]


# plots

def plots(folder, sweeps, settle):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    names = {}

    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        axes.plot(range(CODES), sweeps[corner]["lag"], marker=".", label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("phase relative to code 0 (deg)")
    axes.set_title("S21 phase at 24 GHz, extracted array")
    axes.grid(alpha=0.3)
    axes.legend()
    names["phase"] = save(figure, folder / "datasheet_phase.png")

    figure, (left, right) = plt.subplots(1, 2, figsize=(PLOT_SIZE[0] * 1.4, PLOT_SIZE[1]))
    tt = sweeps["tt"]
    for code in (0, 16, 31):
        left.plot(tt["grid"] / 1e9, 20 * np.log10(np.abs(tt["s21"][code])), label=f"code {code}")
        right.plot(tt["grid"] / 1e9, 20 * np.log10(np.abs(tt["s11"][code])), label=f"code {code}")
    left.set_ylabel("S21 (dB)")
    right.set_ylabel("S11 (dB)")
    for axes in (left, right):
        axes.set_xlabel("frequency (GHz)")
        axes.grid(alpha=0.3)
        axes.legend()
    figure.suptitle("tt, extracted array")
    names["sparam"] = save(figure, folder / "datasheet_sparam.png")

    figure, axes = plt.subplots(2, 2, figsize=(PLOT_SIZE[0] * 1.4, PLOT_SIZE[1] * 1.6), sharex=True,
                                sharey="row", height_ratios=[3, 2])
    for column, event, title in ((0, "wake", "wake to code 31"), (1, "step", "step from code 0 to 31")):
        top, bottom = axes[0][column], axes[1][column]
        for corner in CORNERS:
            time, vctl = settle[corner][event]
            top.plot(time * 1e9, vctl, label=corner)
            bottom.plot(time * 1e9, (vctl - vctl[-1]) * 1e3, label=corner)
        bottom.axhspan(-5, 5, color="grey", alpha=0.15)
        bottom.set_ylim(-10, 10)
        for side in (top, bottom):
            side.axvline(250, color="grey", linestyle="--", linewidth=0.8)
            side.grid(alpha=0.3)
        top.set_title(title)
        bottom.set_xlabel("time after the event (ns)")
    axes[0][0].set_ylabel("VCTL (V)")
    axes[1][0].set_ylabel("from final (mV)")
    axes[0][1].legend()
    names["settle"] = save(figure, folder / "datasheet_settle.png")
    return names


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Description": "written by make datasheet (doc/make_datasheet.py)"})
    import matplotlib.pyplot as plt
    plt.close(figure)
    return path.name


# document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def number_word(count):
    words = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten"]
    return words[count] if count < len(words) else str(count)


def pins_table():
    deck = need_file(ROOT / "spice" / "tamps.spice", "macro netlist").read_text()
    match = re.search(r"^\.subckt tamps (.*)$", deck, re.M)
    if not match:
        raise InputError("spice/tamps.spice: no .subckt tamps line")
    ports = match.group(1).split()
    listed = [p for _, members, *_ in PINS for p in members]
    if listed != ports:
        raise InputError(f"spice/tamps.spice: ports {ports}, the pin table lists {listed}")
    return table(["Pin", "Direction", "Type", "Function"], [[n, d, t, f] for n, _, d, t, f in PINS])


def write(args):
    run, var_run, records = Path(args.run), Path(args.var_run), Path(args.records)
    label = args.label
    out = Path(args.out)

    # every input is read before anything is written, and every failure is listed
    errors = []

    def attempt(read, *arguments):
        try:
            return read(*arguments)
        except (InputError, sparam_figures.InputError) as error:
            errors.append(str(error))

    def electrical_rows():
        values = read_values(run)
        items, _ = read_report(run)
        var_values = read_values(var_run)
        var_items, _ = read_report(var_run)
        return (characteristics(args.config, run, values, items, label)
                + characteristics(args.var_config, var_run, var_values, var_items, label), values)

    def routed_areas():
        """The routed sequencer's die and core, as the flow bench printed them."""
        figures = log_figures(corner_folder(run, "flow", "tt"))
        missing = [n for n in ("area_um2", "core_area_um2") if n not in figures]
        if missing:
            raise InputError(f"flow bench: no line for {', '.join(missing)} in its log")
        return {"die": figures["area_um2"], "core": figures["core_area_um2"]}

    electrical, values = attempt(electrical_rows) or (None, {})
    sweeps = {c: attempt(sparam_corner, run, c) for c in CORNERS}
    models = {c: attempt(model_corner, run, c) for c in CORNERS}
    settle = {c: {e: attempt(settle_trace, run, c, e) for e in ("wake", "step")} for c in CORNERS}
    area = attempt(area_comparison, run, var_run, args.gds)
    slopes = attempt(supply_slopes, records / "sweep.csv")
    sweep_origin = attempt(record_origin, records / "sweep.md")
    spread = attempt(spread_stats, records / "spread.csv")
    spread_origin = attempt(record_origin, records / "spread.md")
    routed = attempt(routed_areas)
    pins = attempt(pins_table)
    corners = attempt(corner_text)
    verdicts = (attempt(read_verdict, run), attempt(read_verdict, var_run))
    further = attempt(further_figures, args.config, run, label)
    layout = attempt(need_file, ROOT / "doc" / "tamps_var_layout.png", "layout plot of the array (make plot)")
    plan_image = attempt(need_file, ROOT / "doc" / "tamps_floorplan.png", "floorplan plot (make floorplan)")
    if errors:
        raise InputError(f"{len(errors)} inputs missing or not readable:\n  " + "\n  ".join(errors))
    logic = values.get("logic_bench")

    out.parent.mkdir(parents=True, exist_ok=True)
    images = plots(out.parent, sweeps, settle)
    layout = os.path.relpath(layout, out.parent.resolve())
    images["floorplan"] = os.path.relpath(plan_image, out.parent.resolve())
    text = document(label, verdicts, corners, pins, layout, electrical, further, sweeps, models, area, slopes,
                    sweep_origin, spread, spread_origin, logic, routed, images)
    out.write_text(text)


def document(label, verdicts, corners, pins, layout, electrical, further, sweeps, models, area, slopes, sweep_origin,
             spread, spread_origin, logic, routed, images):
    parts = ["<!-- written by make datasheet (doc/make_datasheet.py) from recorded runs; do not edit -->",
             "# TAMPS datasheet", ""]
    range_worst = min(s["range"] for s in sweeps.values())
    parts += [
        "## Design",
        "TAMPS is a hard phase-shifter macro for one element of a K-band phased-array radio on IHP SG13G2. "
        "A 5-bit code sets the bias of an eleven-cell tapered tunable transmission line, loaded with sg13_lv MOS "
        f"varactors, and the line gives {fmt(range_worst)} deg of relative phase at 24 GHz at its worst corner "
        f"(extracted array, {label}). "
        "The inductors are lumped, with a Q of 15 at 24 GHz, and sit outside the drawn core.",
        "",
        "In normal operation CODE[4:0] selects a tap of a string DAC of rppd and rsil units that is ratiometric to "
        "VDD. A two-stage Miller buffer with a varactor replica in its feedback turns the tap voltage into the "
        "control voltage VCTL, so that code 0 sits on the onset of the varactors' C(V) rise and code 31 near the "
        "top of it at every corner. VCTL reaches each of the "
        "twelve line nodes through its own rppd resistor. Every bank is split into four groups whose source and "
        "drain sit at VSS, VDD/9, 2 VDD/9 and VDD/3, which spreads the summed C(V) over the code range and keeps "
        "the phase slope low. A square-law detector on RFOUT drives VDET.",
        "",
        "In test mode (TEST = 1) a rail-to-rail-input follower brings VCTL out on ATEST, so that a tester can read "
        "the control voltage at DC. ATEST is high impedance when TEST is 0. "
        + ("Each rising edge of TCLK steps the test sequencer to the next code." if logic else
           "The test sequencer is not in this run, so TCLK has no effect and the code is set on CODE[4:0]."),
        "",
        "In power-down (PD = 1) every bias current is off and VCTL is clamped to VSS, which leaves the line in its "
        "low-delay state. The varactor group levels are held by a high-resistance string through power-down, "
        "so that a wake settles within 250 ns.",
        "",
        "## Pins",
        pins,
        "",
        "## Electrical characteristics",
        f"Every figure below comes from the signoff runs of the {label}, at the {number_word(len(CORNERS))} "
        f"corners of the specification ({corners}). Rows with mismatch samples give the worst sample. "
        "\"Extracted array\" means that the bench simulated the drawn varactor array's extraction, with the other "
        "blocks from their schematics, and n/a marks a corner that the row does not name. The verdict of signoff "
        f"was {verdicts[0]} on signoff/tamps.toml and {verdicts[1]} on signoff/tamps_var.toml.",
        "",
        table(["Parameter", "Limit", "Unit"] + CORNERS + ["Source and run", "Status"], electrical),
        "",
        "The benches print further figures, at every corner that they run, beside those that the rows hold to a "
        "limit. They come from the same runs, and n/a marks a corner at which the bench does not run.",
        "",
        table(["Figure", "Unit"] + CORNERS + ["Source and run"], further),
        "",
    ]

    names = [("phase_err_max_deg", "Largest phase difference from the transistors, 24 GHz", "deg"),
             ("phase_range_deg", "Phase range at 24 GHz", "deg"),
             ("il_mean_db", "Insertion loss at 24 GHz, mean over codes", "dB"),
             ("s11_max_db", "Worst S11, 20 to 30 GHz", "dB"),
             ("inl_max_lsb", "DAC integral nonlinearity, largest", "LSB"),
             ("jitter_max_mdeg", "Phase jitter, largest over codes (estimate from .noise)", "mdeg")]
    rows = []
    for name, about, unit in names:
        row = [about, unit]
        for corner in CORNERS:
            cell = fmt(models[corner][name])
            if name in sweeps[corner]["printed"]:
                cell += f" ({fmt(sweeps[corner]['printed'][name])} extracted)"
            row.append(cell)
        rows.append(row)
    parts += [
        "## Model figures",
        "The array-planning model cascades lossy ABCD matrices of the cells with C(V) and loss from the varactor "
        "benches at the same corner, and adds the DAC's INL. Its figures come from the model bench of the "
        f"{label}. Where the sparam bench prints the same figure, its value on the extracted array follows in "
        "parentheses.",
        "",
        table(["Figure", "Unit"] + CORNERS, rows),
        "",
    ]

    rows = []
    for code in range(CODES):
        row = [str(code)]
        for corner in CORNERS:
            row += [f"{sweeps[corner]['lag'][code]:.1f}", f"{sweeps[corner]['loss'][code]:.2f}"]
        rows.append(row)
    parts += [
        "## Code-to-phase table",
        "The phase is the lag of S21 at 24 GHz relative to code 0, and the loss is -|S21| in dB, both from the "
        f"sparam bench on the extracted array in the {label}.",
        "",
        table(["Code"] + [f"{c} {q}" for c in CORNERS for q in ("phase (deg)", "loss (dB)")], rows),
        "",
        "## Phase and amplitude errors over the codes",
        "An array calibrates each element's phase and gain per code, so the spread of both over the 32 codes at "
        "24 GHz matters beside the range. The RMS phase error is the relative phase less its least-squares straight "
        "line against code, the DNL the largest step less the mean step over the mean step, and the RMS amplitude "
        f"error the loss less its mean over the codes. All come from the sparam bench's S21 in the {label}.",
        "",
        table(["Figure", "Unit"] + CORNERS, [
            ["RMS phase error", "deg"] + [f"{sweeps[c]['errors']['phase_rms']:.2f}" for c in CORNERS],
            ["Phase DNL", "LSB"] + [f"{sweeps[c]['errors']['dnl']:.3f}" for c in CORNERS],
            ["RMS amplitude error", "dB"] + [f"{sweeps[c]['errors']['amplitude_rms']:.2f}" for c in CORNERS],
            ["Loss over the codes", "dB"] + [f"{sweeps[c]['errors']['loss_low']:.2f} to "
                                              f"{sweeps[c]['errors']['loss_high']:.2f}" for c in CORNERS],
        ]),
        "",
        f"![S21 phase against code]({images['phase']})",
        "",
        f"![S21 and S11 against frequency]({images['sparam']})",
        "",
    ]

    total = area["outline"][0] * area["outline"][1]
    plain_total = area["plain_outline"][0] * area["plain_outline"][1]
    smaller = "smaller" if total < plain_total else "larger"
    parts += [
        "## Area",
        f"The drawn varactor array measures {area['width']:.1f} um by {area['height']:.1f} um "
        f"({area['area']:.0f} um2) in the tamps_var run of the {label}, with {area['fingers']} fingers "
        f"({area['area'] / area['fingers']:.1f} um2 per finger). The line has m = {area['m']} tapered cells from "
        f"each port and k_max = {area['k']:.2f}.",
        "",
        "The line's area is the outline of its floorplan (layout/floorplan.py, `make floorplan`). The eleven "
        "inductors sit against the array's node pins, the odd cells above the strip and the even cells below it, "
        "with the two DC blocks and the detector tap at the strip's ends. Each inductor is estimated as a square "
        f"TopMetal2 spiral of {taper.SPIRAL_TURNS} turns, {taper.SPIRAL_WIDTH_UM:.0f} um wide with "
        f"{taper.SPIRAL_SPACING_UM:.0f} um spacing, sized by the modified Wheeler formula of \"Simple Accurate "
        f"Expressions for Planar Spiral Inductances\" (K1 = {taper.WHEELER_K1}, K2 = {taper.WHEELER_K2}), with a "
        f"{taper.SPIRAL_KEEPOUT_UM:.0f} um keep-out on every side. The TopMetal2 routes between the spirals and the "
        "pins carry part of each cell's inductance, so each spiral is that much smaller.",
        "",
        "The untapered line of equal phase at 24 GHz has eleven cells of "
        f"{area['plain_l'] * 1e12:.0f} pH and, sized by the same model/taper.py rules, {area['plain_fingers']} "
        "fingers. We draw its array at the drawn array's area per finger, as a strip whose pins sit where its "
        f"inductors want them ({area['plain_strip'][0]:.0f} um by {area['plain_strip'][1]:.1f} um), and place it "
        "by the same script with the same footprints.",
        "",
        table(["Item", "Tapered (this design)", "Untapered, equal phase", "Ratio"], [
            ["Summed cell inductance (pH)", f"{sum(area['inductances']) * 1e12:.0f}",
             f"{area['plain_l'] * taper.CELLS * 1e12:.0f}", f"{area['sum_ratio']:.2f}"],
            ["Spirals after the routes (pH)", f"{min(area['spirals']) * 1e12:.0f} to {max(area['spirals']) * 1e12:.0f}",
             f"{area['plain_spirals'][0] * 1e12:.0f}", "-"],
            ["Route length per cell (um)", span(area["routes"]), span(area["plain_routes"]), "-"],
            ["Varactor fingers", str(area["fingers"]), str(area["plain_fingers"]),
             f"{area['fingers'] / area['plain_fingers']:.2f}"],
            ["Varactor array (um2)", f"{area['area']:.0f}", f"{area['plain_array']:.0f}",
             f"{area['area'] / area['plain_array']:.2f}"],
            ["Eleven spiral footprints (um2)", f"{area['tapered_ind']:.0f}", f"{area['plain_ind']:.0f}",
             f"{area['tapered_ind'] / area['plain_ind']:.2f}"],
            ["Floorplan outline (um)", f"{area['outline'][0]:.0f} x {area['outline'][1]:.0f}",
             f"{area['plain_outline'][0]:.0f} x {area['plain_outline'][1]:.0f}", "-"],
            ["Floorplan outline (um2)", f"{total:.0f}", f"{plain_total:.0f}", f"{total / plain_total:.3f}"],
        ]),
        "",
        f"The tapered line's outline is {total / plain_total:.3f} times the untapered line's, so it is {smaller}. "
        "The outlines are estimates, because the spirals are not drawn.",
        "",
        f"![Floorplan of the line]({images['floorplan']})",
        "",
        (f"The routed sequencer from the kit's stock flow (flow bench, {label}) has a die of {routed['die']:.0f} um2 "
         f"and a core of {routed['core']:.0f} um2, left out of both totals." if routed
         else "The routed sequencer's area is not in this run."),
        "",
        f"![tamps_var layout]({layout})",
        "",
    ]

    rows = []
    for code in range(CODES):
        rows.append([str(code)] + [f"{models[c]['jitter_deg'][code] * 1000:.2f}" for c in CORNERS]
                    + [f"{spread['mean'][code]:.2f}", f"{spread['sigma'][code]:.2f}", f"{spread['worst'][code]:.2f}"])
    parts += [
        "## Phase jitter and mismatch",
        "ngspice has no periodic noise analysis, so the phase jitter is an estimate: the model turns the control "
        f"node's noise from .noise into phase, per code, in the model bench of the {label}. The mismatch spread of "
        f"phase error over {spread['samples']} samples comes from records/spread.csv, written by {spread_origin}.",
        "",
        table(["Code"] + [f"Jitter {c} (mdeg)" for c in CORNERS]
              + ["Mismatch error mean (deg)", "sigma (deg)", "worst (deg)"], rows),
        "",
    ]

    shown = [0, 8, 16, 24, 31]
    processes = sorted({k[0] for k in slopes})
    typical = min({k[1] for k in slopes if k[0] == "tt"}, key=lambda t: abs(t - 27))
    rows = []
    for code in shown:
        spread_codes = [(v, k) for k, v in slopes.items() if k[2] == code]
        low = min(spread_codes)
        high = max(spread_codes)
        rows.append([str(code), fmt(slopes[("tt", typical, code)], 3),
                     f"{fmt(low[0], 3)} ({low[1][0]}, {low[1][1]:g} C)",
                     f"{fmt(high[0], 3)} ({high[1][0]}, {high[1][1]:g} C)"])
    parts += [
        "## Phase against supply",
        "The DAC is ratiometric to VDD, so VCTL and the phase move with the supply at a fixed code. The table gives "
        "the slope of the S21 phase lag at 24 GHz against VDD, fitted over the supplies of the model's sweep "
        f"(records/sweep.csv, written by {sweep_origin}) for processes {', '.join(processes)}. A positive slope "
        "means more delay at a higher supply.",
        "",
        table(["Code", f"tt, {typical:g} C (deg/V)", "Least (deg/V)", "Greatest (deg/V)"], rows),
        "",
        "## Settling",
        "The plots show VCTL after a wake from power-down to code 31 and after a step from code 0 to 31, from the "
        f"settle bench on the extracted array in the {label}. The lower plots give VCTL's distance from its value "
        "1 us after the event, and the dashed line marks 250 ns, where the settle rows read every group's bias.",
        "",
        f"![VCTL after a wake and a step]({images['settle']})",
        "",
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/tamps", help="signoff run folder of signoff/tamps.toml")
    parser.add_argument("--var-run", default="build/signoff/tamps_var", help="run folder of signoff/tamps_var.toml")
    parser.add_argument("--records", default="records", help="folder of the model's records")
    parser.add_argument("--label", required=True, help="run label, for example 'CI run of commit abc1234'")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "tamps.toml"))
    parser.add_argument("--var-config", default=str(ROOT / "signoff" / "tamps_var.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "tamps_var.gds"),
                        help="layout of the run's tamps_var, for the floorplan")
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("the run label is empty")
    try:
        write(args)
    except (InputError, sparam_figures.InputError) as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
