"""ngspice runs and strict readers of what the model decks write."""
import math
import os
import re
import resource
import subprocess
import time

import numpy as np


class SimulationError(Exception):
    pass


# ngspice can print an error and still exit 0, so its log is read as well
LOG_FAILURES = re.compile(r"^\s*(error|fatal)|simulation interrupted|simulation\(s\) aborted|run simulation\(s\) aborted"
                          r"|no simulations run|timestep too small|is not a valid", re.IGNORECASE)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(path, timings=None, cpu=None):
    """Run one deck in its own folder; a non-zero exit or an error line in the log raises.

    timings and cpu, where given, get the deck's wall-clock and CPU seconds under its name.
    """
    folder, name = os.path.split(os.path.abspath(path))
    log = os.path.join(folder, os.path.splitext(name)[0] + ".log")
    start, start_cpu = time.monotonic(), child_cpu_seconds()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if timings is not None:
        timings[os.path.splitext(name)[0]] = time.monotonic() - start
    if cpu is not None:
        cpu[os.path.splitext(name)[0]] = child_cpu_seconds() - start_cpu
    with open(log) as handle:
        bad = [line.strip() for line in handle if LOG_FAILURES.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit status {result.returncode}"
        raise SimulationError(f"{name}: {detail} (see {log})")
    return log


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise SimulationError(f"{where}: '{text}' is not finite")
    return value


def read_table(path, columns, rows=None, header=None):
    """Numbers of a wrdata or echo file: every line has exactly `columns` finite values.

    A header line from wr_vecnames is checked against `header` (its first word) and skipped.
    """
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no such file")
    data = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            where = f"{path}:{number}"
            if header is not None and words[0] == header:
                continue
            if len(words) != columns:
                raise SimulationError(f"{where}: {len(words)} columns, expected {columns}")
            data.append([_number(word, where) for word in words])
    if not data:
        raise SimulationError(f"{path}: no data")
    if rows is not None and len(data) != rows:
        raise SimulationError(f"{path}: {len(data)} rows, expected {rows}")
    return np.array(data)


def complex_columns(table, first):
    """Complex values from re/im column pairs starting at column `first`."""
    block = table[:, first:]
    if block.shape[1] % 2:
        raise SimulationError("odd number of re/im columns")
    return block[:, 0::2] + 1j * block[:, 1::2]


def split_points(table, points, frequencies):
    """Rows of appended wrdata blocks (frequency, point, ...) arranged by point, each on the same frequencies."""
    index = np.rint(table[:, 1]).astype(int)
    if sorted(set(index.tolist())) != list(range(points)):
        raise SimulationError(f"points {sorted(set(index.tolist()))[:5]}... found, expected 0 to {points - 1}")
    blocks = []
    for k in range(points):
        block = table[index == k]
        if len(block) != len(frequencies) or not np.allclose(block[:, 0], frequencies, rtol=1e-9, atol=1.0):
            raise SimulationError(f"point {k}: frequencies differ from the {len(frequencies)} asked for")
        blocks.append(block)
    return np.array(blocks)
