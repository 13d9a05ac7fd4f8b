v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=PORT}
C {iopin.sym} 200 0 0 0 {name=p2 lab=LINE}
C {sg13g2_pr/cap_cmim.sym} 0 0 1 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N -200 0 -30 0 {lab=PORT}
N 30 0 200 0 {lab=LINE}
T {tamps_dcblk: DC block at a port of the line} -200 -160 0 0 0.3 0.3 {}
T {26 um square cmim, 1.02 pF: 8.7 ohm at 20 GHz at cap bcs} -200 200 0 0 0.3 0.3 {}
T {c1 is the bottom plate in the kit model, so it faces the port} -200 240 0 0 0.3 0.3 {}
