v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistor string DAC} -600 -200 0 0 0.6 0.6 {}
T {String} 100 -90 0 0 0.4 0.4 {}
T {Switch tree, D0 at the taps} 620 100 0 0 0.4 0.4 {}
C {iopin.sym} -100 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 900 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 100 0 0 {name=p3 lab=PD}
C {ipin.sym} -600 140 0 0 {name=p4 lab=PDB}
C {ipin.sym} -600 300 0 0 {name=p5 lab=D0}
C {ipin.sym} -600 340 0 0 {name=p6 lab=D1}
C {ipin.sym} -600 380 0 0 {name=p7 lab=D2}
C {ipin.sym} -600 420 0 0 {name=p8 lab=D3}
C {ipin.sym} -600 460 0 0 {name=p9 lab=D4}
C {ipin.sym} -600 540 0 0 {name=p10 lab=DB0}
C {ipin.sym} -600 580 0 0 {name=p11 lab=DB1}
C {ipin.sym} -600 620 0 0 {name=p12 lab=DB2}
C {ipin.sym} -600 660 0 0 {name=p13 lab=DB3}
C {ipin.sym} -600 700 0 0 {name=p14 lab=DB4}
C {opin.sym} 3400 360 0 0 {name=p15 lab=VDAC}
N -100 0 400 0 {lab=VDD}
N -100 900 400 900 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 180 100 0 0 {name=MPD l=0.13e-6 w=4e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Ron under 1% of the
top leg at 1.08 V} -300 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 100 0 0 {name=l1 lab=PD}
N 200 70 200 0 {lab=VDD}
N 200 100 200 70 {lab=VDD}
N 200 130 200 160 {lab=TOP}
C {devices/lab_pin.sym} 200 160 0 1 {name=l2 lab=TOP}

C {sg13g2_pr/rppd.sym} 200 280 0 0 {name=RTOP[0:2] w=1e-6 l=60.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=15.8k}
T {top leg, 47.4 kohm in all,
puts code 31 near 0.9 V
at every corner} -300 250 0 0 0.2 0.2 {}
N 200 250 200 210 {lab=TOP,RT1,RT2}
C {devices/lab_pin.sym} 200 210 0 1 {name=l3 lab=TOP,RT1,RT2}
N 200 310 200 350 {lab=RT1,RT2,T[31]}
C {devices/lab_pin.sym} 200 350 0 1 {name=l4 lab=RT1,RT2,T[31]}

T {32 taps, 19 uA at 1.2 V. Each unit is
half rppd and half rsil, so the span
rises with temperature and falls at
bcs, as the varactors' C(V) rise does.
386 ohm units in the middle, 482 ohm
for the lowest four and top three steps,
where the C(V) rise is softer} -300 400 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=RS[28:5] w=2e-6 l=1.219e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=193}
N 200 450 200 410 {lab=T[28:5]}
C {devices/lab_pin.sym} 200 410 0 1 {name=l5 lab=T[28:5]}
N 200 510 200 530 {lab=M[28:5]}
C {devices/lab_pin.sym} 200 530 0 1 {name=l6 lab=M[28:5]}
C {sg13g2_pr/rsil.sym} 200 580 0 0 {name=RSS[28:5] w=1e-6 l=26.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1 value=193}
N 200 550 200 530 {lab=M[28:5]}
N 200 610 200 630 {lab=T[27:4]}
C {devices/lab_pin.sym} 200 630 0 1 {name=l50 lab=T[27:4]}

C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RS[31:29] w=2e-6 l=1.589e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=241}
N 0 450 0 410 {lab=T[31:29]}
C {devices/lab_pin.sym} 0 410 0 1 {name=l51 lab=T[31:29]}
N 0 510 0 530 {lab=M[31:29]}
C {devices/lab_pin.sym} 0 530 0 1 {name=l52 lab=M[31:29]}
C {sg13g2_pr/rsil.sym} 0 580 0 0 {name=RSS[31:29] w=1e-6 l=33.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1 value=241}
N 0 550 0 530 {lab=M[31:29]}
N 0 610 0 630 {lab=T[30:28]}
C {devices/lab_pin.sym} 0 630 0 1 {name=l53 lab=T[30:28]}

C {sg13g2_pr/rppd.sym} 400 480 0 0 {name=RS[4:1] w=2e-6 l=1.589e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=241}
N 400 450 400 410 {lab=T[4:1]}
C {devices/lab_pin.sym} 400 410 0 1 {name=l54 lab=T[4:1]}
N 400 510 400 530 {lab=M[4:1]}
C {devices/lab_pin.sym} 400 530 0 1 {name=l55 lab=M[4:1]}
C {sg13g2_pr/rsil.sym} 400 580 0 0 {name=RSS[4:1] w=1e-6 l=33.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1 value=241}
N 400 550 400 530 {lab=M[4:1]}
N 400 610 400 630 {lab=T[3:0]}
C {devices/lab_pin.sym} 400 630 0 1 {name=l56 lab=T[3:0]}

C {sg13g2_pr/rsil.sym} 200 760 0 0 {name=RBOT[0:6] w=1e-6 l=53e-6 model=rsil body=VSS spiceprefix=X b=0 m=1 value=376}
T {7 rsil units of 376 ohm: code 0 rises
with temperature as the
replica's Vgs falls} -300 740 0 0 0.2 0.2 {}
N 200 730 200 690 {lab=T[0],RB1,RB2,RB3,RB4,RB5,RB6}
C {devices/lab_pin.sym} 200 690 0 1 {name=l7 lab=T[0],RB1,RB2,RB3,RB4,RB5,RB6}
N 200 790 200 830 {lab=RB1,RB2,RB3,RB4,RB5,RB6,VSS}
C {devices/lab_pin.sym} 200 830 0 1 {name=l8 lab=RB1,RB2,RB3,RB4,RB5,RB6,VSS}

T {1 um switches, so that five in series
stay under 10 kohm at slow_cold} 620 620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M0L[15:0] l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 2 1 {name=M0H[15:0] l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 300 0 0 {name=l9 lab=DB0}
C {devices/lab_pin.sym} 680 420 0 0 {name=l10 lab=D0}
N 720 270 720 220 {lab=T[30:0:2]}
C {devices/lab_pin.sym} 720 220 0 1 {name=l11 lab=T[30:0:2]}
N 720 450 720 500 {lab=T[31:1:2]}
C {devices/lab_pin.sym} 720 500 0 1 {name=l12 lab=T[31:1:2]}
N 720 300 730 300 {lab=VSS}
N 730 300 730 250 {lab=VSS}
C {devices/lab_pin.sym} 730 250 0 1 {name=l13 lab=VSS}
N 720 420 730 420 {lab=VSS}
N 730 420 730 470 {lab=VSS}
C {devices/lab_pin.sym} 730 470 0 1 {name=l14 lab=VSS}
N 720 330 720 390 {lab=N1_15,N1_14,N1_13,N1_12,N1_11,N1_10,N1_9,N1_8,N1_7,N1_6,N1_5,N1_4,N1_3,N1_2,N1_1,N1_0}
N 720 360 760 360 {lab=N1_15,N1_14,N1_13,N1_12,N1_11,N1_10,N1_9,N1_8,N1_7,N1_6,N1_5,N1_4,N1_3,N1_2,N1_1,N1_0}
C {devices/lab_pin.sym} 760 360 0 1 {name=l15 lab=N1_15,N1_14,N1_13,N1_12,N1_11,N1_10,N1_9,N1_8,N1_7,N1_6,N1_5,N1_4,N1_3,N1_2,N1_1,N1_0}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M1L[7:0] l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 420 2 1 {name=M1H[7:0] l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l16 lab=DB1}
C {devices/lab_pin.sym} 1680 420 0 0 {name=l17 lab=D1}
N 1720 270 1720 220 {lab=N1_14,N1_12,N1_10,N1_8,N1_6,N1_4,N1_2,N1_0}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l18 lab=N1_14,N1_12,N1_10,N1_8,N1_6,N1_4,N1_2,N1_0}
N 1720 450 1720 500 {lab=N1_15,N1_13,N1_11,N1_9,N1_7,N1_5,N1_3,N1_1}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l19 lab=N1_15,N1_13,N1_11,N1_9,N1_7,N1_5,N1_3,N1_1}
N 1720 300 1730 300 {lab=VSS}
N 1730 300 1730 250 {lab=VSS}
C {devices/lab_pin.sym} 1730 250 0 1 {name=l20 lab=VSS}
N 1720 420 1730 420 {lab=VSS}
N 1730 420 1730 470 {lab=VSS}
C {devices/lab_pin.sym} 1730 470 0 1 {name=l21 lab=VSS}
N 1720 330 1720 390 {lab=N2_7,N2_6,N2_5,N2_4,N2_3,N2_2,N2_1,N2_0}
N 1720 360 1760 360 {lab=N2_7,N2_6,N2_5,N2_4,N2_3,N2_2,N2_1,N2_0}
C {devices/lab_pin.sym} 1760 360 0 1 {name=l22 lab=N2_7,N2_6,N2_5,N2_4,N2_3,N2_2,N2_1,N2_0}

C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=M2L[3:0] l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 420 2 1 {name=M2H[3:0] l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l23 lab=DB2}
C {devices/lab_pin.sym} 2280 420 0 0 {name=l24 lab=D2}
N 2320 270 2320 220 {lab=N2_6,N2_4,N2_2,N2_0}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l25 lab=N2_6,N2_4,N2_2,N2_0}
N 2320 450 2320 500 {lab=N2_7,N2_5,N2_3,N2_1}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l26 lab=N2_7,N2_5,N2_3,N2_1}
N 2320 300 2330 300 {lab=VSS}
N 2330 300 2330 250 {lab=VSS}
C {devices/lab_pin.sym} 2330 250 0 1 {name=l27 lab=VSS}
N 2320 420 2330 420 {lab=VSS}
N 2330 420 2330 470 {lab=VSS}
C {devices/lab_pin.sym} 2330 470 0 1 {name=l28 lab=VSS}
N 2320 330 2320 390 {lab=N3_3,N3_2,N3_1,N3_0}
N 2320 360 2360 360 {lab=N3_3,N3_2,N3_1,N3_0}
C {devices/lab_pin.sym} 2360 360 0 1 {name=l29 lab=N3_3,N3_2,N3_1,N3_0}

C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M3L[1:0] l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 420 2 1 {name=M3H[1:0] l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l30 lab=DB3}
C {devices/lab_pin.sym} 2780 420 0 0 {name=l31 lab=D3}
N 2820 270 2820 220 {lab=N3_2,N3_0}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l32 lab=N3_2,N3_0}
N 2820 450 2820 500 {lab=N3_3,N3_1}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l33 lab=N3_3,N3_1}
N 2820 300 2830 300 {lab=VSS}
N 2830 300 2830 250 {lab=VSS}
C {devices/lab_pin.sym} 2830 250 0 1 {name=l34 lab=VSS}
N 2820 420 2830 420 {lab=VSS}
N 2830 420 2830 470 {lab=VSS}
C {devices/lab_pin.sym} 2830 470 0 1 {name=l35 lab=VSS}
N 2820 330 2820 390 {lab=N4_1,N4_0}
N 2820 360 2860 360 {lab=N4_1,N4_0}
C {devices/lab_pin.sym} 2860 360 0 1 {name=l36 lab=N4_1,N4_0}

C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=M4L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 420 2 1 {name=M4H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l37 lab=DB4}
C {devices/lab_pin.sym} 3180 420 0 0 {name=l38 lab=D4}
N 3220 270 3220 220 {lab=N4_0}
C {devices/lab_pin.sym} 3220 220 0 1 {name=l39 lab=N4_0}
N 3220 450 3220 500 {lab=N4_1}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l40 lab=N4_1}
N 3220 300 3230 300 {lab=VSS}
N 3230 300 3230 250 {lab=VSS}
C {devices/lab_pin.sym} 3230 250 0 1 {name=l41 lab=VSS}
N 3220 420 3230 420 {lab=VSS}
N 3230 420 3230 470 {lab=VSS}
C {devices/lab_pin.sym} 3230 470 0 1 {name=l42 lab=VSS}
N 3220 330 3220 390 {lab=VDAC}
N 3220 360 3400 360 {lab=VDAC}

C {devices/capa.sym} 3320 460 0 0 {name=CWVDAC m=1 value=5f footprint=1206 device=capacitor}
T {estimated wire load} 3340 500 0 0 0.2 0.2 {}
N 3320 430 3320 360 {lab=VDAC}
N 3320 490 3320 540 {lab=VSS}
C {devices/lab_pin.sym} 3320 540 0 1 {name=l43 lab=VSS}
