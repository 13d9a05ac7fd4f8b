v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test-pin follower} -300 -220 0 0 0.6 0.6 {}
T {Dividers} 0 -100 0 0 0.4 0.4 {}
T {Mux} 1300 -100 0 0 0.4 0.4 {}
T {Bias} 1700 -100 0 0 0.4 0.4 {}
T {First stage} 2440 -100 0 0 0.4 0.4 {}
T {Output stage} 3060 -100 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 700 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 200 0 0 {name=p3 lab=TEN}
C {ipin.sym} -300 240 0 0 {name=p4 lab=TENB}
C {ipin.sym} -300 280 0 0 {name=p5 lab=SEL}
C {ipin.sym} -300 320 0 0 {name=p6 lab=SELB}
C {ipin.sym} 1680 230 0 0 {name=p7 lab=IB}
C {ipin.sym} -300 400 0 0 {name=p8 lab=VCTL}
C {ipin.sym} -300 440 0 0 {name=p9 lab=VDET}
C {opin.sym} 3560 420 0 0 {name=p10 lab=ATEST}
N -300 0 3600 0 {lab=VDD}
N -300 700 3600 700 {lab=VSS}

C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RC[0:11] w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=40.0k}
T {40 kohm units,
480 kohm in all} 20 -40 0 0 0.2 0.2 {}
N 0 170 0 130 {lab=VCTL,C_[1:8],CTAP,C_[10:11]}
C {devices/lab_pin.sym} 0 130 0 1 {name=l1 lab=VCTL,C_[1:8],CTAP,C_[10:11]}
N 0 230 0 270 {lab=C_[1:8],CTAP,C_[10:11],C_BOT}
C {devices/lab_pin.sym} 0 270 0 1 {name=l2 lab=C_[1:8],CTAP,C_[10:11],C_BOT}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 400 0 0 {name=MCSW l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on only while
VCTL is read} 80 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 400 0 0 {name=l3 lab=SEL}
N 0 370 0 330 {lab=C_BOT}
C {devices/lab_pin.sym} 0 330 0 1 {name=l5 lab=C_BOT}
N 0 400 10 400 {lab=VSS}
N 10 400 10 450 {lab=VSS}
C {devices/lab_pin.sym} 10 450 0 1 {name=l6 lab=VSS}
N 0 430 0 700 {lab=VSS}

C {sg13g2_pr/rppd.sym} 450 200 0 0 {name=RD[0:11] w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=40.0k}
T {same as the
VCTL divider} 470 -40 0 0 0.2 0.2 {}
N 450 170 450 130 {lab=VDET,D_[1:8],DTAP,D_[10:11]}
C {devices/lab_pin.sym} 450 130 0 1 {name=l8 lab=VDET,D_[1:8],DTAP,D_[10:11]}
N 450 230 450 270 {lab=D_[1:8],DTAP,D_[10:11],D_BOT}
C {devices/lab_pin.sym} 450 270 0 1 {name=l9 lab=D_[1:8],DTAP,D_[10:11],D_BOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 400 0 0 {name=MDSW1 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 520 0 0 {name=MDSW2 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair at twice the width,
so its on-resistance
matches one switch} 530 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 410 400 0 0 {name=l10 lab=SELB}
C {devices/lab_pin.sym} 410 520 0 0 {name=l11 lab=TEN}
N 450 370 450 330 {lab=D_BOT}
C {devices/lab_pin.sym} 450 330 0 1 {name=l12 lab=D_BOT}
N 450 400 460 400 {lab=VSS}
N 460 400 460 450 {lab=VSS}
C {devices/lab_pin.sym} 460 450 0 1 {name=l13 lab=VSS}
N 450 430 450 490 {lab=D_MID}
C {devices/lab_wire.sym} 450 470 0 0 {name=l14 lab=D_MID}
N 450 520 450 550 {lab=VSS}
N 450 550 450 700 {lab=VSS}

C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RF[0:11] w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=40.0k}
T {replica of the
input dividers} 920 -40 0 0 0.2 0.2 {}
N 900 170 900 130 {lab=ATEST,F_[1:8],FTAP,F_[10:11]}
C {devices/lab_pin.sym} 900 130 0 1 {name=l15 lab=ATEST,F_[1:8],FTAP,F_[10:11]}
N 900 230 900 270 {lab=F_[1:8],FTAP,F_[10:11],F_BOT}
C {devices/lab_pin.sym} 900 270 0 1 {name=l16 lab=F_[1:8],FTAP,F_[10:11],F_BOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 400 0 0 {name=MFSW l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same switch as
the VCTL divider} 980 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 400 0 0 {name=l17 lab=TEN}
N 900 370 900 330 {lab=F_BOT}
C {devices/lab_pin.sym} 900 330 0 1 {name=l19 lab=F_BOT}
N 900 400 910 400 {lab=VSS}
N 910 400 910 450 {lab=VSS}
C {devices/lab_pin.sym} 910 450 0 1 {name=l20 lab=VSS}
N 900 430 900 700 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1380 200 0 0 {name=MMUXC l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 320 2 1 {name=MMUXD l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate load only} 1490 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l22 lab=SEL}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l23 lab=SELB}
N 1400 170 1400 130 {lab=CTAP}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l24 lab=CTAP}
N 1400 350 1400 390 {lab=DTAP}
C {devices/lab_pin.sym} 1400 390 0 1 {name=l25 lab=DTAP}
N 1400 200 1410 200 {lab=VSS}
N 1410 200 1410 150 {lab=VSS}
C {devices/lab_pin.sym} 1410 150 0 1 {name=l26 lab=VSS}
N 1400 320 1410 320 {lab=VSS}
N 1410 320 1410 370 {lab=VSS}
C {devices/lab_pin.sym} 1410 370 0 1 {name=l27 lab=VSS}
N 1400 230 1400 290 {lab=INP}
N 1400 260 1440 260 {lab=INP}
C {devices/lab_pin.sym} 1440 260 0 1 {name=l28 lab=INP}

C {sg13g2_pr/sg13_lv_nmos.sym} 1380 520 0 0 {name=MMUXF l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy to
match the mux} 1490 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 520 0 0 {name=l29 lab=TEN}
N 1400 490 1400 450 {lab=FTAP}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l30 lab=FTAP}
N 1400 520 1410 520 {lab=VSS}
N 1410 520 1410 470 {lab=VSS}
C {devices/lab_pin.sym} 1410 470 0 1 {name=l31 lab=VSS}
N 1400 550 1400 580 {lab=INN}
C {devices/lab_pin.sym} 1400 580 0 1 {name=l32 lab=INN}

C {sg13g2_pr/sg13_lv_pmos.sym} 1480 660 0 0 {name=MINNOFF l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parks INN at VDD in normal
mode, so nothing floats} 1540 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 660 0 0 {name=l32a lab=TEN}
N 1500 630 1500 610 {lab=VDD}
C {devices/lab_pin.sym} 1500 610 0 1 {name=l32b lab=VDD}
N 1500 660 1530 660 {lab=VDD}
C {devices/lab_pin.sym} 1530 660 0 1 {name=l32c lab=VDD}
N 1500 690 1500 720 {lab=INN}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l32d lab=INN}

C {sg13g2_pr/sg13_lv_nmos.sym} 1760 300 0 0 {name=MIBSW l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stops IB in
normal mode} 1800 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l33 lab=TEN}
N 1680 230 1780 230 {lab=IB}
N 1780 230 1780 270 {lab=IB}
N 1780 300 1790 300 {lab=VSS}
N 1790 300 1790 350 {lab=VSS}
C {devices/lab_pin.sym} 1790 350 0 1 {name=l34 lab=VSS}
N 1780 330 1780 570 {lab=NB}
C {devices/lab_wire.sym} 1780 420 0 0 {name=l35 lab=NB}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNBOFF l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp, minimum size} 1630 644 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l36 lab=TENB}
N 1620 570 1620 480 {lab=NB}
N 1620 480 1780 480 {lab=NB}
N 1620 600 1620 630 {lab=VSS}
N 1620 630 1620 700 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=MNB l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA diode} 1790 660 0 0 0.2 0.2 {}
N 1740 600 1740 540 {lab=NB}
N 1740 540 1780 540 {lab=NB}
N 1780 600 1780 630 {lab=VSS}
N 1780 630 1780 700 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 2040 600 0 0 {name=MNPB l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the diode} 2070 644 0 0 0.2 0.2 {}
N 1780 440 1980 440 {lab=NB}
N 1980 440 1980 600 {lab=NB}
N 1980 600 2020 600 {lab=NB}
N 2060 600 2060 630 {lab=VSS}
N 2060 630 2060 700 {lab=VSS}
N 2060 130 2060 570 {lab=PB}

C {sg13g2_pr/sg13_lv_pmos.sym} 1880 100 0 0 {name=MPBOFF l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp} 1910 144 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l37 lab=TEN}
N 1900 70 1900 0 {lab=VDD}
N 1900 100 1900 70 {lab=VDD}
N 1900 130 1900 200 {lab=PB}
N 1900 200 2060 200 {lab=PB}
N 2060 200 2180 200 {lab=PB}
C {devices/lab_wire.sym} 2140 200 0 0 {name=l38 lab=PB}

C {sg13g2_pr/sg13_lv_pmos.sym} 2040 100 0 0 {name=MPB l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS unit, 10 uA} 2070 144 0 0 0.2 0.2 {}
N 2060 70 2060 0 {lab=VDD}
N 2060 100 2060 70 {lab=VDD}
N 2020 100 2020 160 {lab=PB}
N 2020 160 2060 160 {lab=PB}

C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MPCB l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit} 2230 144 0 0 0.2 0.2 {}
N 2180 100 2180 200 {lab=PB}
N 2220 70 2220 0 {lab=VDD}
N 2220 100 2220 70 {lab=VDD}
N 2220 130 2220 370 {lab=VBC}
C {devices/lab_wire.sym} 2220 250 0 0 {name=l39 lab=VBC}

C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MNCB l=1e-6 w=20e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode replica at
twice the current} 2240 290 0 0 0.2 0.2 {}
N 2180 400 2180 340 {lab=VBC}
N 2180 340 2220 340 {lab=VBC}
N 2220 400 2230 400 {lab=VSS}
N 2230 400 2230 450 {lab=VSS}
C {devices/lab_pin.sym} 2230 450 0 1 {name=l40 lab=VSS}
N 2220 430 2220 490 {lab=CBR}
C {devices/lab_wire.sym} 2220 470 0 0 {name=l41 lab=CBR}

C {sg13g2_pr/rppd.sym} 2220 520 0 0 {name=RCB w=1e-6 l=57.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=15.0k}
T {15 kohm, about 0.15 V
across the loads} 2240 600 0 0 0.2 0.2 {}
N 2220 550 2220 700 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=MTAIL l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit} 2630 144 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l42 lab=PB}
N 2620 70 2620 0 {lab=VDD}
N 2620 100 2620 70 {lab=VDD}
N 2620 130 2620 180 {lab=TAIL}
N 2500 180 2740 180 {lab=TAIL}
C {devices/lab_wire.sym} 2580 180 0 0 {name=l43 lab=TAIL}

C {sg13g2_pr/sg13_lv_pmos.sym} 2480 260 0 0 {name=MINN l=4e-6 w=32e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 260 0 1 {name=MINP l=4e-6 w=32e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pair, 128 um2 each,
bulk on VDD keeps it
saturated near 0 V} 2300 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2460 260 0 0 {name=l44 lab=INN}
C {devices/lab_pin.sym} 2780 260 0 1 {name=l45 lab=INP}
N 2500 180 2500 230 {lab=TAIL}
N 2740 180 2740 230 {lab=TAIL}
N 2500 260 2510 260 {lab=VDD}
N 2510 260 2510 215 {lab=VDD}
C {devices/lab_pin.sym} 2510 215 0 1 {name=l46 lab=VDD}
N 2740 260 2730 260 {lab=VDD}
N 2730 260 2730 215 {lab=VDD}
C {devices/lab_pin.sym} 2730 215 0 0 {name=l47 lab=VDD}
N 2500 290 2500 350 {lab=X1}
N 2740 290 2740 350 {lab=X2}
C {devices/lab_wire.sym} 2500 340 0 0 {name=l48 lab=X1}

C {sg13g2_pr/sg13_lv_nmos.sym} 2480 380 0 0 {name=MCAS1 l=1e-6 w=10e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 380 0 1 {name=MCAS2 l=1e-6 w=10e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascodes, the loads alone
give a gain near 40} 2290 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2460 380 0 0 {name=l49 lab=VBC}
C {devices/lab_pin.sym} 2780 380 0 1 {name=l50 lab=VBC}
N 2500 380 2510 380 {lab=VSS}
N 2510 380 2510 430 {lab=VSS}
C {devices/lab_pin.sym} 2510 430 0 1 {name=l51 lab=VSS}
N 2740 380 2730 380 {lab=VSS}
N 2730 380 2730 430 {lab=VSS}
C {devices/lab_pin.sym} 2730 430 0 0 {name=l52 lab=VSS}
N 2500 410 2500 570 {lab=F1}
N 2740 410 2740 570 {lab=F2}
C {devices/lab_wire.sym} 2500 500 0 0 {name=l53 lab=F1}
C {devices/lab_wire.sym} 2740 500 0 0 {name=l54 lab=F2}

C {sg13g2_pr/sg13_lv_nmos.sym} 2520 600 0 1 {name=MLOAD1 l=8e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 600 0 0 {name=MLOAD2 l=8e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {64 um2 and long L for
a small offset share} 2540 640 0 0 0.2 0.2 {}
N 2540 600 2700 600 {lab=X1}
N 2620 600 2620 320 {lab=X1}
N 2620 320 2500 320 {lab=X1}
N 2500 600 2500 630 {lab=VSS}
N 2500 630 2500 700 {lab=VSS}
N 2740 600 2740 630 {lab=VSS}
N 2740 630 2740 700 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 2860 500 0 0 {name=MX2OFF l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds MOUT off} 2890 544 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2840 500 0 0 {name=l55 lab=TENB}
N 2880 470 2880 320 {lab=X2}
N 2740 320 3080 320 {lab=X2}
C {devices/lab_wire.sym} 2960 320 0 0 {name=l56 lab=X2}
N 2880 500 2880 530 {lab=VSS}
N 2880 530 2880 700 {lab=VSS}

C {sg13g2_pr/rppd.sym} 3080 260 2 1 {name=RZ w=1e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=39.9k}
T {40 kohm zero near the
50 pF output pole} 2960 100 0 0 0.2 0.2 {}
N 3080 290 3080 320 {lab=X2}
N 3080 320 3080 600 {lab=X2}
N 3080 600 3340 600 {lab=X2}
N 3080 230 3080 200 {lab=XZ}
N 3080 200 3220 200 {lab=XZ}
C {devices/lab_wire.sym} 3160 200 0 0 {name=l57 lab=XZ}

C {sg13g2_pr/cap_cmim.sym} 3220 230 0 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
T {3.7 pF Miller,
bottom plate on ATEST} 3240 300 0 0 0.2 0.2 {}
N 3220 260 3220 420 {lab=ATEST}
N 3220 420 3560 420 {lab=ATEST}

C {sg13g2_pr/sg13_lv_pmos.sym} 3360 100 0 0 {name=MSRC[3:0] l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units, 40 uA} 3390 144 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3340 100 0 0 {name=l58 lab=PB}
N 3380 70 3380 0 {lab=VDD}
N 3380 100 3380 70 {lab=VDD}
N 3380 130 3380 420 {lab=ATEST}
N 3380 420 3380 570 {lab=ATEST}

C {sg13g2_pr/sg13_lv_nmos.sym} 3360 600 0 0 {name=MOUT l=4e-6 w=48e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide so it still sinks
40 uA at 0.1 V} 3390 644 0 0 0.2 0.2 {}
N 3380 600 3380 630 {lab=VSS}
N 3380 630 3380 700 {lab=VSS}
