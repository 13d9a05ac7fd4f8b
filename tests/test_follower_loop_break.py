"""The follower loop bench's break at the divider top, run on a small linear loop whose return ratio is known.

The deck's lines that form the loop gain are taken from benches/follower_loop.sp and run on two copies of one
two-stage loop: in the first, the deck's names and injections (unit currents at ATEST and at the divider's first
node, and two copies of the top segment for its admittances); in the second, the first stage's control is cut and
driven from a source, which gives the return ratio of that stage exactly, since every path around the loop
passes through it. The top segment is a resistor with a capacitor at each end, as the kit's resistor has, so its
y11 and y21 differ.
"""
import re
import subprocess
from pathlib import Path

DECK = Path(__file__).resolve().parents[1] / "benches" / "follower_loop.sp"


def loop_lines():
    text = DECK.read_text()
    start = text.index("  let z_aa")
    end = text.index("\n", text.index("  let loop = "))
    return [line.strip() for line in text[start:end].splitlines()]


def loop(prefix, control):
    """One two-stage loop with a Miller capacitor, a tester load and a divider with its gate load."""
    return f"""
g1{prefix} 0 {prefix}x2 {control} 0 1m
r2{prefix} {prefix}x2 0 100k
c2{prefix} {prefix}x2 0 0.1p
cm{prefix} {prefix}x2 {prefix}atest 2p
g2{prefix} {prefix}atest 0 {prefix}x2 0 2m
ro{prefix} {prefix}atest 0 20k
ct{prefix} {prefix}atest 0 50p
rt{prefix} {prefix}atest 0 1Meg
xtop{prefix} {prefix}atest {prefix}fsense seg
rrest{prefix} {prefix}fsense {prefix}inn 300k
rg{prefix} {prefix}inn 0 100k
cg{prefix} {prefix}inn 0 0.5p
"""


def test_the_deck_gives_the_return_ratio(tmp_path):
    lines = ["* follower loop break on a linear loop",
             ".subckt seg a b", "r1 a b 40k", "ca a 0 30f", "cb b 0 10f", ".ends seg",
             loop("", "inn"),
             "iatest 0 atest dc 0 ac 1", "iftop 0 fsense dc 0 ac 0",
             "xrfp p1 p2 seg", "vp1 p1 0 dc 0 ac 1", "vp2 p2 0 dc 0 ac 0",
             "xrfq q1 q2 seg", "vq1 q1 0 dc 0 ac 0", "vq2 q2 0 dc 0 ac 1",
             loop("c_", "c_vt"), "vt c_vt 0 dc 0 ac 1",
             ".control",
             "ac dec 20 100 1g", "set first = $curplot",
             "alter @iatest[acmag] = 0", "alter @iftop[acmag] = 1",
             "ac dec 20 100 1g"]
    lines += loop_lines()
    lines += ["let truth = -v(c_inn) / v(c_vt)",
              "let err = mag(loop / truth - 1)",
              "let err_max = vecmax(err)",
              "let gain_dc = mag(truth[0])",
              'echo "err_max = $&err_max"',
              'echo "gain_dc = $&gain_dc"',
              ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    err = re.search(r"^err_max = (\S+)$", result.stdout, re.M)
    gain = re.search(r"^gain_dc = (\S+)$", result.stdout, re.M)
    assert err and gain, result.stdout + result.stderr
    assert float(gain.group(1)) > 100
    assert float(err.group(1)) < 1e-6
