v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=PORT}
C {iopin.sym} -200 40 0 0 {name=p2 lab=LINE}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=LINE}
C {lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=PORT}
T {1.02 pF, 8.7 ohm at 20 GHz at cap bcs. c1 (MINUS) is the bottom plate in the kit model, so it faces the port} 60 -20 0 0 0.3 0.3 {}
