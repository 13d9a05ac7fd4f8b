v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCTL buffer} -300 -170 0 0 0.6 0.6 {}
T {Bias} -100 -70 0 0 0.4 0.4 {}
T {Input stage} 660 -70 0 0 0.4 0.4 {}
T {Output stage} 1240 -70 0 0 0.4 0.4 {}
T {Replica feedback} 1980 -70 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 180 0 0 {name=p3 lab=PD}
C {ipin.sym} -300 220 0 0 {name=p4 lab=PDB}
C {ipin.sym} -300 360 0 0 {name=p5 lab=IB}
C {ipin.sym} 620 340 0 0 {name=p6 lab=VDAC}
C {opin.sym} 1900 300 0 0 {name=p7 lab=VCTL}
N -300 0 2500 0 {lab=VDD}
N -300 600 2500 600 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -100 500 0 0 {name=MQ1 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror off} -70 544 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 500 0 0 {name=l1 lab=PD}
N -80 470 -80 360 {lab=IB}
N -80 500 -80 530 {lab=VSS}
N -80 530 -80 600 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MB l=1e-6 w=10e-6 ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror input,
ten 1 um fingers} 130 544 0 0 0.2 0.2 {}
N -300 360 480 360 {lab=IB}
N 120 470 120 360 {lab=IB}
N 80 500 80 360 {lab=IB}
N 120 500 120 530 {lab=VSS}
N 120 530 120 600 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MF l=1e-6 w=8e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {eight fingers, drain
sits above MB} 330 544 0 0 0.2 0.2 {}
N 280 500 280 360 {lab=IB}
N 320 500 320 530 {lab=VSS}
N 320 530 320 600 {lab=VSS}
N 320 470 320 200 {lab=pb}
N 320 200 320 130 {lab=pb}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MS l=1e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA replica sink} 530 544 0 0 0.2 0.2 {}
N 480 500 480 360 {lab=IB}
N 520 500 520 530 {lab=VSS}
N 520 530 520 600 {lab=VSS}
N 520 470 520 420 {lab=vs}
N 520 420 560 420 {lab=vs}
C {devices/lab_pin.sym} 560 420 0 1 {name=l2 lab=vs}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MQ2 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS bias off} 130 144 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=PDB}
N 120 70 120 0 {lab=VDD}
N 120 100 120 70 {lab=VDD}
N 120 130 120 200 {lab=pb}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MPF l=0.5e-6 w=4e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two 5 uA units, short
L wakes pb fast} 330 144 0 0 0.2 0.2 {}
N 320 70 320 0 {lab=VDD}
N 320 100 320 70 {lab=VDD}
N 280 100 280 200 {lab=pb}
N 120 200 480 200 {lab=pb}
C {devices/lab_wire.sym} 220 200 0 0 {name=l4 lab=pb}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPT l=0.5e-6 w=6e-6 ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {15 uA tail} 530 144 0 0 0.2 0.2 {}
N 520 70 520 0 {lab=VDD}
N 520 100 520 70 {lab=VDD}
N 480 100 480 200 {lab=pb}
N 520 130 520 260 {lab=tail}
N 520 260 980 260 {lab=tail}
C {devices/lab_wire.sym} 640 260 0 0 {name=l5 lab=tail}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 340 0 0 {name=M1 l=0.5e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion down
to 0.05 V in} 730 384 0 0 0.2 0.2 {}
N 620 340 680 340 {lab=VDAC}
N 720 260 720 310 {lab=tail}
N 720 370 720 470 {lab=out1}
N 720 340 730 340 {lab=VDD}
N 730 340 730 290 {lab=VDD}
C {devices/lab_pin.sym} 730 290 0 1 {name=l6 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 340 0 1 {name=M2 l=0.5e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M1} 1040 384 0 0 0.2 0.2 {}
N 980 260 980 310 {lab=tail}
N 980 370 980 470 {lab=d2}
N 1020 340 1060 340 {lab=fbg}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l7 lab=fbg}
N 980 340 970 340 {lab=VDD}
N 970 340 970 290 {lab=VDD}
C {devices/lab_pin.sym} 970 290 0 0 {name=l8 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 740 500 0 1 {name=M4 l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M3} 780 512 0 0 0.2 0.2 {}
N 720 500 720 530 {lab=VSS}
N 720 530 720 600 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 960 500 0 0 {name=M3 l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low Vgs keeps the
pair saturated} 990 544 0 0 0.2 0.2 {}
N 980 500 980 530 {lab=VSS}
N 980 530 980 600 {lab=VSS}
N 760 500 940 500 {lab=d2}
N 860 500 860 430 {lab=d2}
N 860 430 980 430 {lab=d2}
C {devices/lab_wire.sym} 940 430 0 0 {name=l9 lab=d2}

N 720 450 1420 450 {lab=out1}
C {devices/lab_wire.sym} 820 450 0 0 {name=l10 lab=out1}

C {sg13g2_pr/sg13_lv_nmos.sym} 1160 500 0 0 {name=MQ3 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M5 off} 1190 544 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l11 lab=PD}
N 1180 470 1180 450 {lab=out1}
N 1180 500 1180 530 {lab=VSS}
N 1180 530 1180 600 {lab=VSS}

C {sg13g2_pr/rppd.sym} 1240 360 2 1 {name=RZ w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=1.1k}
T {zero near the
load pole} 1110 340 0 0 0.2 0.2 {}
N 1240 390 1240 450 {lab=out1}
N 1240 330 1240 280 {lab=cz}
N 1240 280 1380 280 {lab=cz}
N 1380 280 1380 330 {lab=cz}
C {devices/lab_wire.sym} 1330 280 0 0 {name=l12 lab=cz}

C {sg13g2_pr/cap_cmim.sym} 1380 360 2 1 {name=CC model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
T {Miller, about 0.4 pF} 1270 230 0 0 0.2 0.2 {}
N 1380 390 1380 410 {lab=VCTL}
N 1380 410 1500 410 {lab=VCTL}

C {sg13g2_pr/sg13_lv_nmos.sym} 1480 500 0 0 {name=M5 l=0.5e-6 w=24e-6 ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3's density
at 90 uA} 1510 544 0 0 0.2 0.2 {}
N 1420 450 1420 500 {lab=out1}
N 1420 500 1460 500 {lab=out1}
N 1500 500 1500 530 {lab=VSS}
N 1500 530 1500 600 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=MPL l=0.5e-6 w=28e-6 ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
T {85 uA, sets the
rising slew} 1510 144 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l13 lab=pb}
N 1500 70 1500 0 {lab=VDD}
N 1500 100 1500 70 {lab=VDD}
N 1500 130 1500 470 {lab=VCTL}
N 1500 300 1900 300 {lab=VCTL}

C {sg13g2_pr/sg13_lv_nmos.sym} 1660 500 0 0 {name=MQ4 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VCTL clamp} 1690 544 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 500 0 0 {name=l14 lab=PD}
N 1680 470 1680 300 {lab=VCTL}
N 1680 500 1680 530 {lab=VSS}
N 1680 530 1680 600 {lab=VSS}

C {devices/capa.sym} 1820 440 0 0 {name=CW1 m=1 value=20f footprint=1206 device=capacitor}
T {estimated
wire load} 1850 480 0 0 0.2 0.2 {}
N 1820 410 1820 300 {lab=VCTL}
N 1820 470 1820 600 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 2080 100 0 0 {name=MQ5 l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts replica leakage
in power-down} 2200 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l15 lab=PD}
N 2100 70 2100 0 {lab=VDD}
N 2100 100 2100 70 {lab=VDD}
N 2100 130 2100 190 {lab=rd}
C {devices/lab_wire.sym} 2100 150 0 0 {name=l16 lab=rd}

C {sg13g2_pr/sg13_lv_nmos.sym} 2080 220 0 0 {name=MR l=0.19e-6 w=20e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {varactor L; this density
puts code 0 at the
C(V) onset} 2200 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l17 lab=VCTL}
N 2100 220 2110 220 {lab=VSS}
N 2110 220 2110 180 {lab=VSS}
C {devices/lab_pin.sym} 2110 180 0 1 {name=l18 lab=VSS}
N 2100 250 2100 340 {lab=vs}
N 2100 290 2040 290 {lab=vs}
C {devices/lab_pin.sym} 2040 290 0 0 {name=l19 lab=vs}

C {sg13g2_pr/rppd.sym} 2100 370 0 0 {name=RD1 w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=49.5k}
T {50 kohm} 2010 365 0 0 0.2 0.2 {}
N 2100 400 2100 460 {lab=fb}
C {devices/lab_wire.sym} 2170 430 0 0 {name=l20 lab=fb}

C {sg13g2_pr/rppd.sym} 2100 490 0 0 {name=RD2 w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=49.5k}
T {RD1's twin: a gain of 2
at every corner; the DAC
string carries the TC} 1960 470 0 0 0.2 0.2 {}
N 2100 520 2100 600 {lab=VSS}

C {sg13g2_pr/rppd.sym} 2240 490 0 0 {name=RL w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=1.1k}
T {loop-gain bench
breaks the loop here} 2340 480 0 0 0.2 0.2 {}
N 2100 430 2240 430 {lab=fb}
N 2240 430 2240 460 {lab=fb}
N 2240 520 2240 560 {lab=fbg}
N 2240 560 2290 560 {lab=fbg}
C {devices/lab_pin.sym} 2290 560 0 1 {name=l21 lab=fbg}
