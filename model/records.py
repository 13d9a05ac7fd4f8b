"""Collects the model's long runs (make sweep, make spread) into records/ as CSV and a short Markdown summary.

Each run log starts with '# run', '# command', '# date' and '# out' lines and ends with '# exit N'.
"""
import argparse
import csv
import glob
import os
import sys

import numpy as np

CODES = 32
CENTRE_GHZ = 24.0


class RecordError(Exception):
    pass


def read_log(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such log")
    keys, body = {}, []
    with open(path) as handle:
        for line in handle:
            if line.startswith("# ") and " " in line[2:]:
                key, value = line[2:].rstrip("\n").split(" ", 1)
                if key in ("run", "command", "date", "out", "exit"):
                    keys[key] = value
                    continue
            body.append(line.rstrip("\n"))
    for key in ("run", "command", "date", "out"):
        if key not in keys:
            raise RecordError(f"{path}: no '# {key}' line")
    keys["exit"] = int(keys["exit"]) if keys.get("exit", "").strip().lstrip("-").isdigit() else None
    keys["body"] = body
    return keys


def find_one(folder, name):
    found = sorted(glob.glob(os.path.join(folder, "**", name), recursive=True))
    return found


def read_sweep_csv(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != CODES * 41:
        raise RecordError(f"{path}: {len(rows)} rows, expected {CODES * 41}")
    return rows


def condition_summary(rows):
    codes = np.array([int(r["code"]) for r in rows])
    freq = np.array([float(r["freq_ghz"]) for r in rows])
    s21_db = np.array([float(r["s21_db"]) for r in rows])
    s21_deg = np.array([float(r["s21_deg"]) for r in rows])
    s11_db = np.array([float(r["s11_db"]) for r in rows])
    centre = np.isclose(freq, CENTRE_GHZ)
    phase = s21_deg[centre][np.argsort(codes[centre])]
    return {"range": phase[0] - phase[-1], "s11": float(s11_db.max()),
            "il": float(np.mean(-s21_db[centre])), "phase": phase}


def sweep(args):
    runs = [read_log(path) for path in args.logs]
    all_rows, table, phases = [], [], {}
    for run in runs:
        found = find_one(run["out"], "model_sweep.csv")
        status = "passed" if run["exit"] == 0 and len(found) == 1 else "failed"
        summary = None
        if status == "passed":
            try:
                rows = read_sweep_csv(found[0])
                summary = condition_summary(rows)
                all_rows += rows
                phases[run["run"]] = summary["phase"]
            except RecordError as error:
                status = f"failed ({error})"
        condition = (rows[0]["process"], rows[0]["temp_c"], rows[0]["vdd_v"]) if summary else ("", "", "")
        table.append((run, status, condition, summary))

    with open(args.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["process", "temp_c", "vdd_v", "code", "freq_ghz", "s21_db", "s21_deg", "s11_db", "s22_db"])
        for r in all_rows:
            writer.writerow([r[key] for key in ("process", "temp_c", "vdd_v", "code", "freq_ghz", "s21_db",
                                                "s21_deg", "s11_db", "s22_db")])

    lines = ["# Model sweep over codes, frequency and corners", "",
             "The model's S-parameters of the extracted array for codes 0 to 31 from 20 to 30 GHz in 0.25 GHz steps,",
             "from `make sweep`. Each condition is one run of the `model_sweep` bench of `records/model_runs.toml`,",
             "which simulates the control chain and the varactor array at that condition and cascades the line.",
             "No transistor run of the whole macro is made here. The rows are in `records/sweep.csv`, with the phase",
             "of S21 unwrapped over the codes at each frequency.", "",
             f"Made by `{args.command}` on {args.date}, exit status {args.status}.", "",
             "| Run | Process | Temp (C) | VDD (V) | Status | Phase range at 24 GHz (deg) | Worst S11 (dB) |"
             " Mean IL at 24 GHz (dB) |", "|---|---|---|---|---|---|---|---|"]
    for run, status, condition, summary in table:
        values = (f"{summary['range']:.1f} | {summary['s11']:.2f} | {summary['il']:.2f}" if summary
                  else "| |")
        lines.append(f"| {run['run']} | {condition[0]} | {condition[1]} | {condition[2]} | {status} | {values} |")
    lines += ["", "Commands and exit status of each run:", ""]
    for run, _, _, _ in table:
        lines.append(f"- {run['run']}: `{run['command']}` ({run['date']}), exit {run['exit']}")
    low, high = phases.get(args.low_supply), phases.get(args.high_supply)
    lines += ["", "## Phase against supply", ""]
    if low is not None and high is not None:
        lines += ["Change of the S21 angle at 24 GHz and fixed code between the tt runs at 27 C with 1.08 V and 1.32 V, "
                  "divided by 0.24 V (negative is more delay). The DAC is ratiometric to VDD, so VCTL and the "
                  "levels move with the supply.", "",
                  "| Code | S21 angle change (deg/V) |", "|---|---|"]
        for code in (0, 16, 31):
            change = (high[code] - low[code] + 180) % 360 - 180
            lines.append(f"| {code} | {change / 0.24:.1f} |")
    else:
        lines.append("Not measured: a supply run failed (see the table above).")
    with open(args.md, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0 if all(status == "passed" for _, status, _, _ in table) else 1


def read_spread_csv(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != CODES:
        raise RecordError(f"{path}: {len(rows)} rows, expected {CODES}")
    return rows


def spread(args):
    nominal_run = read_log(args.nominal)
    samples_run = read_log(args.samples)
    found = find_one(nominal_run["out"], "model_spread.csv")
    if nominal_run["exit"] != 0 or len(found) != 1:
        raise RecordError("the nominal run failed, so no sample can be compared")
    nominal = np.array([float(r["phase_deg"]) for r in read_spread_csv(found[0])])
    results, failed = {}, []
    for sample in range(1, args.count + 1):
        paths = [p for p in find_one(samples_run["out"], "model_spread.csv")
                 if os.path.basename(os.path.dirname(p)).endswith(f"_sample_{sample}")]
        try:
            if len(paths) != 1:
                raise RecordError("no output")
            rows = read_spread_csv(paths[0])
            results[sample] = (np.array([float(r["vctl_v"]) for r in rows]),
                               np.array([float(r["phase_deg"]) for r in rows]))
        except RecordError as error:
            failed.append((sample, str(error)))

    with open(args.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "code", "vctl_v", "phase_deg", "phase_err_deg"])
        for sample, (vctl, phase) in sorted(results.items()):
            for code in range(CODES):
                writer.writerow([sample, code, f"{vctl[code]:.6f}", f"{phase[code]:.4f}",
                                 f"{phase[code] - nominal[code]:.4f}"])
        for sample, reason in failed:
            writer.writerow([sample, "failed", "", "", ""])

    lines = ["# Mismatch spread of the model's phase", "",
             "Relative phase of S21 at 24 GHz (against code 0 of the same sample) for fixed-seed mismatch samples at tt,",
             "from `make spread`. Each sample draws the control chain (VCTL per code) and the extracted varactor array",
             "(node admittances at each code's own VCTL and levels), and the model cascades the line. The phase error",
             "is against the nominal run of the same bench. Rows are in `records/spread.csv`.", "",
             f"Made by `{args.command}` on {args.date}, exit status {args.status}.", "",
             f"- nominal: `{nominal_run['command']}`, exit {nominal_run['exit']}",
             f"- samples: `{samples_run['command']}`, exit {samples_run['exit']}",
             f"- samples read: {len(results)} of {args.count}"]
    if failed:
        lines.append("- failed samples: " + ", ".join(f"{s} ({reason})" for s, reason in failed))
    if results:
        errors = np.array([phase - nominal for _, phase in results.values()])
        vctl = np.array([v for v, _ in results.values()])
        lines += ["", "| Code | Nominal phase (deg) | Sigma of phase error (deg) | Worst phase error (deg) |"
                  " Sigma of VCTL (mV) |", "|---|---|---|---|---|"]
        for code in range(CODES):
            worst = errors[:, code][np.argmax(np.abs(errors[:, code]))]
            lines.append(f"| {code} | {nominal[code]:.1f} | {np.std(errors[:, code], ddof=1) if len(errors) > 1 else 0:.2f}"
                         f" | {worst:.2f} | {np.std(vctl[:, code], ddof=1) * 1e3 if len(vctl) > 1 else 0:.2f} |")
        lines += ["", f"Largest sigma over the codes: {np.max(np.std(errors, axis=0, ddof=1)):.2f} deg. "
                  f"Worst error of any sample and code: {np.max(np.abs(errors)):.2f} deg."]
    with open(args.md, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0 if not failed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="what", required=True)
    for name in ("sweep", "spread"):
        part = sub.add_parser(name)
        part.add_argument("--csv", required=True)
        part.add_argument("--md", required=True)
        part.add_argument("--command", required=True)
        part.add_argument("--date", required=True)
        part.add_argument("--status", required=True)
    sub.choices["sweep"].add_argument("--low-supply", default="tt_27c_108v")
    sub.choices["sweep"].add_argument("--high-supply", default="tt_27c_132v")
    sub.choices["sweep"].add_argument("logs", nargs="+")
    sub.choices["spread"].add_argument("--nominal", required=True)
    sub.choices["spread"].add_argument("--samples", required=True)
    sub.choices["spread"].add_argument("--count", type=int, default=20)
    args = parser.parse_args(argv)
    try:
        return sweep(args) if args.what == "sweep" else spread(args)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
