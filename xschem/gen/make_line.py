import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from model import taper  # noqa: E402
from sheet import Sheet  # noqa: E402

here = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

NMOS = "sg13g2_pr/sg13_lv_rf_nmos.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
RPPD = "sg13g2_pr/rppd.sym"

# DC block
s = Sheet()
s.port("iopin", "PORT", -200, 0)
s.port("iopin", "LINE", -200, 40)
s.place(CMIM, 0, 0, dict(c0="LINE", c1="PORT"),
      "name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X",
      "1.02 pF, 8.7 ohm at 20 GHz at cap bcs. c1 (MINUS) is the bottom plate in the kit model, so it faces the port")
s.write(os.path.join(here, "tamps_dcblk.sch"), __file__)

# varactor array
m, k = 4, 2.2
_, node_mid = taper.design_line(m, k, 1.0)
fingers, groups = taper.quantise(node_mid)
s = Sheet()
ports = [f"N{i}" for i in range(12)] + ["VCTL", "VSH", "VSM", "VSS"]
for i, p in enumerate(ports):
    s.port("iopin", p, -400, i * 40)
s.text("Unit finger l=0.19u w=2u ng=1 rfmode=1: best ratio against Q at 24 GHz among single fingers", -400, -200)
s.text("Each node: one third of the fingers with S/D on VSS, one third on VSM, one third on VSH, to spread C(V)", -400, -160)
for j in range(12):
    x = j * 700
    node = f"N{j}"
    g0, g1, g2 = groups[j]
    s.place(NMOS, x, 0, dict(D="VSS", G=node, S="VSS", B="VSS"),
          f"name=MA{j}[{g0 - 1}:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X",
          f"{fingers[j]} fingers for {node_mid[j] * 1e15:.0f} fF mid-range")
    s.place(NMOS, x, 150, dict(D=f"sm{j}", G=node, S=f"sm{j}", B="VSS"),
          f"name=MB{j}[{g1 - 1}:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X")
    s.place(NMOS, x, 300, dict(D=f"sh{j}", G=node, S=f"sh{j}", B="VSS"),
          f"name=MC{j}[{g2 - 1}:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X")
    for tag, g, net, src in (("B", g1, f"sm{j}", "VSM"), ("C", g2, f"sh{j}", "VSH")):
        # bypass about 8x the group's largest C, at 1.5 fF/um2
        area = 8 * g * taper.UNIT_C_CODE31 / 1.5e-15
        side = round(max(area, 49) ** 0.5 * 2) / 2
        y = 450 if tag == "B" else 600
        s.place(CMIM, x + 150, y, dict(c0=net, c1="VSS"), f"name=CB{tag}{j} model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X",
              "local S/D bypass, 8x the fingers' top C" if tag == "B" else None)
        s.place(RPPD, x + 300, y, dict(P=src, M=net), f"name=RS{tag}{j} w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1",
              "5 kohm keeps RF on the local bypass" if tag == "B" else None)
    s.place(RPPD, x + 450, 0, dict(P="VCTL", M=node), f"name=RB{j} w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1",
          "R_b 24 kohm" if j == 0 else None)
    wire = taper.wire_load(node_mid[j])
    s.place("devices/capa.sym", x + 450, 200, dict(p=node, m="VSS"), f"name=CW{j} value={wire * 1e15:.1f}f m=1",
          "estimated wire load")
s.write(os.path.join(here, "tamps_var.sch"), __file__)

# square-law detector
N = "sg13g2_pr/sg13_lv_nmos.sym"
P = "sg13g2_pr/sg13_lv_pmos.sym"
s = Sheet()
for i, p in enumerate(["VDD", "VSS", "PD", "PDB", "IB", "RF", "VDET"]):
    s.port("iopin", p, -400, i * 40)
nm = "model=sg13_lv_nmos spiceprefix=X m=1"
pm = "model=sg13_lv_pmos spiceprefix=X m=1"
s.place(N, 0, 0, dict(D="IB", G="IB", S="VSS", B="VSS"), f"name=M0 l=1u w=4u ng=1 {nm}", "IB diode, 10 uA")
s.place(N, 0, 150, dict(D="IB", G="PD", S="VSS", B="VSS"), f"name=M1 l=0.13u w=0.5u ng=1 {nm}", "PD off")
s.place(N, 200, 0, dict(D="pg", G="IB", S="VSS", B="VSS"), f"name=M2 l=1u w=1u ng=1 {nm}", "2.5 uA")
s.place(P, 200, -200, dict(D="pg", G="pg", S="VDD", B="VDD"), f"name=M3 l=1u w=4u ng=1 {pm}")
s.place(P, 400, -200, dict(D="ref", G="pg", S="VDD", B="VDD"), f"name=M4 l=1u w=4u ng=1 {pm}", "replica feed")
s.place(N, 400, 0, dict(D="ref", G="ref", S="VSS", B="VSS"), f"name=M5 l=0.13u w=2u ng=1 {nm}",
      "replica of M6 sets its gate near threshold")
s.place(RPPD, 600, -100, dict(P="ref", M="gate"), "name=R1 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1",
      "50 kohm, 75x the tap reactance")
s.place(CMIM, 600, 100, dict(c0="RF", c1="gate"), "name=C1 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X",
      "10.6 fF tap on RFOUT")
s.place(N, 800, 0, dict(D="mir", G="gate", S="VSS", B="VSS"), f"name=M6 l=0.13u w=2u ng=1 {nm}", "square-law device")
s.place(P, 800, -200, dict(D="mir", G="mir", S="VDD", B="VDD"), f"name=M7 l=0.5u w=4u ng=1 {pm}")
s.place(P, 1000, -200, dict(D="out", G="mir", S="VDD", B="VDD"), f"name=M8 l=0.5u w=4u ng=1 {pm}", "x2 into R2")
s.place(P, 1100, -200, dict(D="out", G="mir", S="VDD", B="VDD"), f"name=M9 l=0.5u w=4u ng=1 {pm}")
s.place(P, 200, -400, dict(D="pg", G="PDB", S="VDD", B="VDD"), f"name=M10 l=0.13u w=0.5u ng=1 {pm}", "PD off")
s.place(P, 800, -400, dict(D="mir", G="PDB", S="VDD", B="VDD"), f"name=M11 l=0.13u w=0.5u ng=1 {pm}")
s.place(RPPD, 1200, 0, dict(P="out", M="VSS"), "name=R2 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1",
      "30 kohm, about 0.2 V at rest")
s.place(CMIM, 1350, 0, dict(c0="out", c1="VSS"), "name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X", "low-pass")
s.place(RPPD, 1500, 0, dict(P="out", M="VDET"), "name=R3 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1",
      "10 kohm")
s.place("devices/capa.sym", 1650, 0, dict(p="gate", m="VSS"), "name=C3 value=1f m=1", "estimated wire load")
s.place("devices/capa.sym", 1800, 0, dict(p="VDET", m="VSS"), "name=C4 value=3f m=1", "estimated wire load")
s.write(os.path.join(here, "tamps_det.sch"), __file__)
