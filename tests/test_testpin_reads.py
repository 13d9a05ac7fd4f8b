"""The test-pin bench's reads, run on made-up waveforms instead of the control chain."""
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "testpin.sp"
VDD = 1.2
PERIOD = 0.6e-6
ENTRY = 1e-6


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):]


def window(code):
    """Start and end of the window in which the tester expects a code."""
    return ENTRY + (code + 3) * PERIOD, ENTRY + (code + 4) * PERIOD


def steps(levels, edge=1e-9):
    """A pwl that holds levels[k] in the window of code k, with 1 ns edges, and the last level to the end."""
    points = [(0.0, levels[0])]
    for code in range(1, len(levels)):
        start, _ = window(code)
        points += [(start, levels[code - 1]), (start + edge, levels[code])]
    points.append((25e-6, levels[-1]))
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def deck(codes, offsets_mv=None, bits=(0, 1, 2, 3, 4), levels=None):
    """A circuit whose tree shows codes[k] in window k, VCTL rising 20 mV a code, ATEST off by offsets_mv."""
    offsets_mv = offsets_mv or {}
    vctl = [0.3 + 0.02 * code for code in range(32)]
    atest = [v + offsets_mv.get(code, 0) * 1e-3 for code, v in enumerate(vctl)]
    lines = ["* made-up test-pin waveforms", f".param vdd={VDD}", "vdd vdd 0 {vdd}",
             f"vvctl vctl 0 {steps(vctl)}", f"vatest atest 0 {steps(atest)}",
             ".subckt tree vss"]
    for bit in bits:
        high = [VDD * ((code >> bit) & 1) for code in codes]
        if levels and bit in levels:
            high = [levels[bit] if level else 0 for level in high]
        lines.append(f"v{bit} d{bit} vss {steps(high)}")
    lines += [".ends tree", "xctrl 0 tree"]
    return "\n".join(lines) + "\n" + control_block()


def run(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_a_clean_count(tmp_path):
    code, figures = run(tmp_path, deck(range(32), {5: 3, 20: -7}))
    assert code == 0
    assert figures["code_errors"] == 0
    assert figures["err_max_mv"] == pytest.approx(7, abs=1e-6)
    assert figures["span_mv"] == pytest.approx(620, abs=1e-6)


def test_the_worst_error_in_either_order(tmp_path):
    _, figures = run(tmp_path, deck(range(32), {5: 7, 20: -3}))
    assert figures["err_max_mv"] == pytest.approx(7, abs=1e-6)


def test_a_stalled_count(tmp_path):
    _, figures = run(tmp_path, deck([0] * 32))
    assert figures["code_errors"] == 31


def test_a_repeated_and_a_skipped_code(tmp_path):
    codes = list(range(32))
    codes[6] = 5
    codes[12], codes[13] = 13, 14
    _, figures = run(tmp_path, deck(codes))
    assert figures["code_errors"] == 3


def test_swapped_tree_bits(tmp_path):
    swapped = [((code & 1) << 4) | ((code >> 4) & 1) | (code & 0b01110) for code in range(32)]
    _, figures = run(tmp_path, deck(swapped))
    assert figures["code_errors"] == 16


def test_a_bit_stuck_between_the_rails(tmp_path):
    _, figures = run(tmp_path, deck(range(32), levels={2: 0.6 * VDD}))
    assert figures["code_errors"] == 16


def test_a_missing_tree_net_fails(tmp_path):
    code, figures = run(tmp_path, deck(range(32), bits=(0, 1, 2, 4)))
    assert code != 0
    assert "code_errors" not in figures
