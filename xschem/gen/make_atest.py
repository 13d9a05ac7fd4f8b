import sys
from sheet import Sheet

P = dict(cc_w="50e-6", cc_l="50e-6", rz_l="154e-6",
         pair_w="32e-6", pair_l="4e-6", pair_ng=8, pair_bulk="VDD",
         load_w="8e-6", load_l="8e-6", load_ng=1,
         cas_w="10e-6", cas_l="1e-6", cas_ng=2, casb_w="20e-6", casb_ng=4, rcb_l="57.8e-6",
         out_w="48e-6", out_l="4e-6", out_ng=8,
         punit_w="8e-6", punit_l="1e-6", punit_ng=2,
         nbias_w="2e-6", nbias_l="1e-6",
         out_units=4)
for arg in sys.argv[2:]:
    key, value = arg.split("=")
    P[key] = type(P[key])(value)

s = Sheet(columns=10)
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "TEN"), ("ipin", "TENB"), ("ipin", "SEL"), ("ipin", "SELB"),
         ("ipin", "IB"), ("ipin", "VCTL"), ("ipin", "VDET"), ("opin", "ATEST")]
for i, (kind, name) in enumerate(ports):
    s.port(kind, name, -300, i * 40)
s.row_base = -80

# dividers: 9 units over 3 units, two series switches at the bottom
UNIT = dict(w="1e-6", l="154.5e-6")
SWITCH = dict(w="2e-6", l="0.13e-6")


def divider(tag, top, tap, gate_upper, gate_lower, note):
    s.new_row("Divider %s" % tag)
    nodes = [top] + ["%s_%d" % (tag, k) for k in range(1, 9)] + [tap] + ["%s_%d" % (tag, k) for k in range(10, 12)] + \
            ["%s_BOT" % tag]
    for k in range(12):
        s.rppd("R%s%d" % (tag, k), nodes[k], nodes[k + 1], UNIT["w"], UNIT["l"], note=note if k == 0 else None)
    s.nmos("M%sSW1" % tag, "%s_BOT" % tag, gate_upper, "%s_MID" % tag, "VSS", SWITCH["w"], SWITCH["l"], 1,
           "off in normal mode")
    s.nmos("M%sSW2" % tag, "%s_MID" % tag, gate_lower, "VSS", "VSS", SWITCH["w"], SWITCH["l"], 1)


divider("C", "VCTL", "CTAP", "SEL", "TEN", "40k units, 480k in all")
divider("D", "VDET", "DTAP", "SELB", "TEN", "same as the VCTL divider")
divider("F", "ATEST", "FTAP", "TEN", "TEN", "replica of the input dividers")

s.new_row("Mux")
s.nmos("MMUXC", "CTAP", "SEL", "INP", "VSS", "1e-6", "0.13e-6", 1, "gate load only")
s.nmos("MMUXD", "DTAP", "SELB", "INP", "VSS", "1e-6", "0.13e-6", 1)
s.nmos("MMUXF", "FTAP", "TEN", "INN", "VSS", "1e-6", "0.13e-6", 1, "dummy to match the mux")

s.new_row("Bias")
s.nmos("MIBSW", "IB", "TEN", "NB", "VSS", "2e-6", "0.13e-6", 1, "stops IB in normal mode")
s.nmos("MNB", "NB", "NB", "VSS", "VSS", P["nbias_w"], P["nbias_l"], 1, "10 uA diode")
s.nmos("MNBOFF", "NB", "TENB", "VSS", "VSS", "0.5e-6", "0.13e-6", 1, "clamps, minimum size")
s.nmos("MNPB", "PB", "NB", "VSS", "VSS", P["nbias_w"], P["nbias_l"], 1, "copy of the diode")
s.pmos("MPB", "PB", "PB", "VDD", "VDD", P["punit_w"], P["punit_l"], P["punit_ng"], "PMOS unit, 10 uA")
s.pmos("MPBOFF", "PB", "TEN", "VDD", "VDD", "0.5e-6", "0.13e-6", 1, "clamp")
s.pmos("MPCB", "VBC", "PB", "VDD", "VDD", P["punit_w"], P["punit_l"], P["punit_ng"], "one unit")
s.nmos("MNCB", "VBC", "VBC", "CBR", "VSS", P["casb_w"], P["cas_l"], P["casb_ng"], "cascode replica at twice the current")
s.rppd("RCB", "CBR", "VSS", "1e-6", P["rcb_l"], note="15 k: about 0.15 V across the loads")

s.new_row("First stage")
s.pmos("MTAIL", "TAIL", "PB", "VDD", "VDD", P["punit_w"], P["punit_l"], P["punit_ng"], "one unit")
s.pmos("MINN", "X1", "INN", "TAIL", P["pair_bulk"], P["pair_w"], P["pair_l"], P["pair_ng"],
       "128 um2, bulk on VDD keeps it saturated near 0 V")
s.pmos("MINP", "X2", "INP", "TAIL", P["pair_bulk"], P["pair_w"], P["pair_l"], P["pair_ng"])
s.nmos("MLOAD1", "F1", "X1", "VSS", "VSS", P["load_w"], P["load_l"], P["load_ng"], "64 um2 and long L for a small offset share")
s.nmos("MLOAD2", "F2", "X1", "VSS", "VSS", P["load_w"], P["load_l"], P["load_ng"])
s.nmos("MCAS1", "X1", "VBC", "F1", "VSS", P["cas_w"], P["cas_l"], P["cas_ng"], "cascode, the loads alone give a gain near 40")
s.nmos("MCAS2", "X2", "VBC", "F2", "VSS", P["cas_w"], P["cas_l"], P["cas_ng"])
s.nmos("MX2OFF", "X2", "TENB", "VSS", "VSS", "0.5e-6", "0.13e-6", 1, "holds MOUT off")

s.new_row("Output stage")
s.nmos("MOUT", "ATEST", "X2", "VSS", "VSS", P["out_w"], P["out_l"], P["out_ng"], "wide so it still sinks 40 uA at 0.1 V")
for k in range(P["out_units"]):
    s.pmos("MSRC%d" % k, "ATEST", "PB", "VDD", "VDD", P["punit_w"], P["punit_l"], P["punit_ng"],
           "four units, 40 uA" if k == 0 else None)
s.rppd("RZ", "X2", "XZ", "1e-6", P["rz_l"], note="40 k zero near the 50 pF output pole")
s.cmim("CC", "XZ", "ATEST", P["cc_w"], P["cc_l"], "3.7 pF Miller, bottom plate on ATEST")
s.write(sys.argv[1], __file__)
