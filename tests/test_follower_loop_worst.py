"""The follower loop bench's pick of the worst of its three margins, run on set values."""
import itertools
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "follower_loop.sp"


def worst_pick():
    text = DECK.read_text()
    start = text.index("let pm_mid = $pm_mid")
    end = text.index('echo "pm_deg = $&worst"')
    return text[start:end] + 'echo "pm_deg = $&worst"\n'


def run(tmp_path, margins):
    names = ["pm_mid", "pm_code0", "pm_code31"]
    lines = ["* worst margin", "r1 a 0 1k", "v1 a 0 1", ".control"]
    lines += [f'set {name} = "{value}"' for name, value in zip(names, margins)]
    lines += [worst_pick(), ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"^pm_deg = (\S+)$", result.stdout, re.M)
    return float(found.group(1))


@pytest.mark.parametrize("margins", list(itertools.permutations([61.5, 74.25, 80.0])))
def test_the_smallest_margin_in_every_order(tmp_path, margins):
    assert run(tmp_path, margins) == pytest.approx(61.5)
