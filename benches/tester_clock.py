#!/usr/bin/env python3
"""Writes the test-pin bench's TCLK as a tester drives it: one piecewise-linear source, every edge spelt out.

Each 1 ns edge is a ramp with a corner every 0.2 ns, and every corner is written as its own point in time, since
ngspice's repeating sources (pulse with a period, pwl with r=) made the sequencer's transient stop at random edges
(see the design notes, "Timestep failures in the test-pin transient"). The levels follow the corner's {vdd}.
"""
import sys

FIRST_EDGE_NS = 400   # first rising edge of TCLK
PERIOD_NS = 600       # the tester's period, the shortest the product notes allow
HIGH_NS = 300         # TCLK high for half the period
EDGES = 37            # four held edges, 31 steps, the detector edge and one more
STEPS = 5             # corners along each 1 ns edge, 0.2 ns apart
STEP_NS = 0.2


def level(fraction):
    """A fraction of VDD as the deck writes it."""
    if fraction == 0:
        return "0"
    if fraction == 1:
        return "{vdd}"
    return f"{{{fraction:g}*vdd}}"


def ramp(start_ns, rising):
    """The corners of one edge after its start, as (time, level) pairs."""
    points = []
    for step in range(1, STEPS + 1):
        fraction = step / STEPS if rising else 1 - step / STEPS
        points.append((start_ns + step * STEP_NS, level(round(fraction, 3))))
    return points


def period(index):
    """One TCLK period: low at the rising edge's start, its ramp, high until the falling edge, its ramp."""
    rise = FIRST_EDGE_NS + index * PERIOD_NS
    fall = rise + HIGH_NS
    return [(rise, "0")] + ramp(rise, True) + [(fall, "{vdd}")] + ramp(fall, False)


def source_lines():
    lines = ["* TCLK of the test-pin bench, written by benches/tester_clock.py: one line a period",
             "vtclk tclk_s 0 pwl(0 0"]
    for index in range(EDGES):
        lines.append("+ " + " ".join(f"{t:.1f}n {v}" for t, v in period(index)))
    lines[-1] += ")"
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: tester_clock.py OUT.spice")
    with open(argv[1], "w") as out:
        out.write("\n".join(source_lines()) + "\n")


if __name__ == "__main__":
    main(sys.argv)
