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

C {sg13g2_pr/rppd.sym} 200 280 0 0 {name=RTOP[0:2] w=1e-6 l=63.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=16.4k}
T {top leg, 122 units in all,
keeps code 31 below
VDD - 0.15 V at slow_cold} -300 250 0 0 0.2 0.2 {}
N 200 250 200 210 {lab=TOP,RT1,RT2}
C {devices/lab_pin.sym} 200 210 0 1 {name=l3 lab=TOP,RT1,RT2}
N 200 310 200 350 {lab=RT1,RT2,T[31]}
C {devices/lab_pin.sym} 200 350 0 1 {name=l4 lab=RT1,RT2,T[31]}

C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=RS[31:1] w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=404}
T {32 taps, unit 404 ohm,
20 uA at 1.2 V} -300 460 0 0 0.2 0.2 {}
N 200 450 200 410 {lab=T[31:1]}
C {devices/lab_pin.sym} 200 410 0 1 {name=l5 lab=T[31:1]}
N 200 510 200 550 {lab=T[30:0]}
C {devices/lab_pin.sym} 200 550 0 1 {name=l6 lab=T[30:0]}

C {sg13g2_pr/rppd.sym} 200 680 0 0 {name=RBOT[0:5] w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=404}
T {6 units put code 0
at VDD * 6 / 159} -300 660 0 0 0.2 0.2 {}
N 200 650 200 610 {lab=T[0],RB1,RB2,RB3,RB4,RB5}
C {devices/lab_pin.sym} 200 610 0 1 {name=l7 lab=T[0],RB1,RB2,RB3,RB4,RB5}
N 200 710 200 750 {lab=RB1,RB2,RB3,RB4,RB5,VSS}
C {devices/lab_pin.sym} 200 750 0 1 {name=l8 lab=RB1,RB2,RB3,RB4,RB5,VSS}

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
