import sys
from sheet import Sheet

s = Sheet(columns=10)
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "PD"), ("ipin", "PDB")] + \
        [("ipin", "D%d" % i) for i in range(5)] + [("ipin", "DB%d" % i) for i in range(5)] + [("opin", "VDAC")]
for i, (kind, name) in enumerate(ports):
    s.port(kind, name, -300, i * 40)
s.row_base = -80
s.new_row("Resistor string")

UNIT = dict(w="2e-6", l="2.85e-6")
s.pmos("MPD", "TOP", "PD", "VDD", "VDD", "4e-6", "0.13e-6", 2,
       "Ron under 1% of the top leg at 1.08 V")
top_nodes = ["TOP", "RT1", "RT2", "T31"]
for i in range(3):
    s.rppd("RTOP%d" % i, top_nodes[i], top_nodes[i + 1], "1e-6", "61.2e-6",
           note="top leg, 118 units in all, so code 31 stays below VDD - 0.15 V at slow_cold" if i == 0 else None)
for k in range(31, 0, -1):
    s.rppd("RS%d" % k, "T%d" % k, "T%d" % (k - 1), UNIT["w"], UNIT["l"],
           note="unit 404 ohm, 20 uA at 1.2 V" if k == 31 else None)
bottom_nodes = ["T0", "RB1", "RB2", "RB3", "RB4", "RB5", "VSS"]
for i in range(6):
    s.rppd("RBOT%d" % i, bottom_nodes[i], bottom_nodes[i + 1], UNIT["w"], UNIT["l"],
           note="6 units put code 0 at VDD * 6 / 155" if i == 0 else None)

s.new_row("Switch tree, D0 at the taps")
SW = dict(w="1e-6", l="0.13e-6")
level = ["T%d" % k for k in range(32)]
for bit in range(5):
    upper = ["N%d_%d" % (bit + 1, j) for j in range(len(level) // 2)] if bit < 4 else ["VDAC"]
    for j, node in enumerate(upper):
        note = "1u: 5 in series stay under 10k at slow_cold" if (bit == 0 and j == 0) else None
        s.nmos("M%d_%dL" % (bit, j), level[2 * j], "DB%d" % bit, node, "VSS", SW["w"], SW["l"], 1, note)
        s.nmos("M%d_%dH" % (bit, j), level[2 * j + 1], "D%d" % bit, node, "VSS", SW["w"], SW["l"], 1)
    level = upper
    s.new_row()

s.wire_load("CWVDAC", "VDAC", "VSS", "5f")
s.write(sys.argv[1], __file__)
