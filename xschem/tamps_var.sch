v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -240 0 1 {name=p1 lab=N0}
C {iopin.sym} 1100 -240 0 1 {name=p2 lab=N1}
C {iopin.sym} 2200 -240 0 1 {name=p3 lab=N2}
C {iopin.sym} 3300 -240 0 1 {name=p4 lab=N3}
C {iopin.sym} 4400 -240 0 1 {name=p5 lab=N4}
C {iopin.sym} 5500 -240 0 1 {name=p6 lab=N5}
C {iopin.sym} 6600 -240 0 1 {name=p7 lab=N6}
C {iopin.sym} 7700 -240 0 1 {name=p8 lab=N7}
C {iopin.sym} 8800 -240 0 1 {name=p9 lab=N8}
C {iopin.sym} 9900 -240 0 1 {name=p10 lab=N9}
C {iopin.sym} 11000 -240 0 1 {name=p11 lab=N10}
C {iopin.sym} 12100 -240 0 1 {name=p12 lab=N11}
C {iopin.sym} -200 -400 0 1 {name=p13 lab=VCTL}
C {iopin.sym} -200 360 0 1 {name=p14 lab=VSH}
C {iopin.sym} -200 300 0 1 {name=p15 lab=VSM}
C {iopin.sym} -200 440 0 1 {name=p16 lab=VSS}
T {tamps_var: varactor banks of the tapered line, one bank per shunt node, N0 to N11 in line order} -200 -780 0 0 0.6 0.6 {}
T {Finger counts from the taper analysis table, model/taper.py (python3 -m model.taper): the mid-range C of each node in whole fingers} -200 -700 0 0 0.4 0.4 {}
T {Unit finger l=0.19u w=2u ng=1 rfmode=1: the best ratio against Q at 24 GHz among single fingers} -200 -650 0 0 0.4 0.4 {}
T {A third of each bank has S/D on VSS, a third on VSM and a third on VSH, so the summed C(V) is spread over VCTL} -200 -600 0 0 0.4 0.4 {}
T {RB (R_b, 24 kohm) feeds VCTL to its node. RS (5 kohm) keeps the RF current on the local bypass CB, which is sized at 8x the group's C at code 31 (1.5 fF/um2, side rounded to 0.5 um, 7 um at least)} -200 -550 0 0 0.4 0.4 {}
N -200 -400 13150 -400 {lab=VCTL}
N -200 300 13150 300 {lab=VSM}
N -200 360 13150 360 {lab=VSH}
N -200 440 13150 440 {lab=VSS}

C {sg13g2_pr/rppd.sym} 60 -320 0 0 {name=RB0 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {capa.sym} 60 -180 0 1 {name=CW0 value=3.4f m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 180 0 0 0 {name=MA0[5:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 460 0 0 0 {name=MB0[5:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 130 0 0 {name=CBB0 model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 630 230 2 0 {name=RSB0 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 560 -60 0 0 {name=l_sm0 lab=sm0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 780 0 0 0 {name=MC0[4:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 130 0 0 {name=CBC0 model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 950 230 2 0 {name=RSC0 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 880 -60 0 0 {name=l_sh0 lab=sh0}
N 0 -240 60 -240 {lab=N0}
N 60 -240 100 -240 {lab=N0}
N 100 -240 380 -240 {lab=N0}
N 380 -240 700 -240 {lab=N0}
N 60 -400 60 -350 {lab=VCTL}
N 60 -290 60 -240 {lab=N0}
N 60 -240 60 -210 {lab=N0}
N 60 -150 60 440 {lab=VSS}
N 100 -240 100 0 {lab=N0}
N 100 0 160 0 {lab=N0}
N 200 -30 200 -50 {lab=VSS}
N 200 -50 340 -50 {lab=VSS}
N 340 -50 340 0 {lab=VSS}
N 200 0 340 0 {lab=VSS}
N 340 0 340 50 {lab=VSS}
N 200 30 200 50 {lab=VSS}
N 200 50 340 50 {lab=VSS}
N 340 50 340 440 {lab=VSS}
N 380 -240 380 0 {lab=N0}
N 380 0 440 0 {lab=N0}
N 480 -30 480 -60 {lab=sm0}
N 480 -60 630 -60 {lab=sm0}
N 630 -60 630 60 {lab=sm0}
N 480 30 480 60 {lab=sm0}
N 480 60 630 60 {lab=sm0}
N 480 60 480 100 {lab=sm0}
N 480 160 480 440 {lab=VSS}
N 630 60 630 200 {lab=sm0}
N 630 260 630 300 {lab=VSM}
N 480 0 670 0 {lab=VSS}
N 670 0 670 440 {lab=VSS}
N 700 -240 700 0 {lab=N0}
N 700 0 760 0 {lab=N0}
N 800 -30 800 -60 {lab=sh0}
N 800 -60 950 -60 {lab=sh0}
N 950 -60 950 60 {lab=sh0}
N 800 30 800 60 {lab=sh0}
N 800 60 950 60 {lab=sh0}
N 800 60 800 100 {lab=sh0}
N 800 160 800 440 {lab=VSS}
N 950 60 950 200 {lab=sh0}
N 950 260 950 360 {lab=VSH}
N 800 0 990 0 {lab=VSS}
N 990 0 990 440 {lab=VSS}
T {6 fingers, S/D on VSS} 115 -150 0 0 0.25 0.25 {}
T {6 fingers, S/D on VSM} 395 -150 0 0 0.25 0.25 {}
T {5 fingers, S/D on VSH} 715 -150 0 0 0.25 0.25 {}
T {N0: 68.3 fF at mid-range, 17 fingers} 0 470 0 0 0.3 0.3 {}
T {CBB0 14.0 um, CBC0 12.5 um square} 0 510 0 0 0.3 0.3 {}
T {CW0 3.4 fF estimated wire load} 0 550 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 1160 -320 0 0 {name=RB1 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {capa.sym} 1160 -180 0 1 {name=CW1 value=5.0f m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1280 0 0 0 {name=MA1[12:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1560 0 0 0 {name=MB1[11:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 130 0 0 {name=CBB1 model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1730 230 2 0 {name=RSB1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 1660 -60 0 0 {name=l_sm1 lab=sm1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1880 0 0 0 {name=MC1[11:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 130 0 0 {name=CBC1 model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2050 230 2 0 {name=RSC1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 1980 -60 0 0 {name=l_sh1 lab=sh1}
N 1100 -240 1160 -240 {lab=N1}
N 1160 -240 1200 -240 {lab=N1}
N 1200 -240 1480 -240 {lab=N1}
N 1480 -240 1800 -240 {lab=N1}
N 1160 -400 1160 -350 {lab=VCTL}
N 1160 -290 1160 -240 {lab=N1}
N 1160 -240 1160 -210 {lab=N1}
N 1160 -150 1160 440 {lab=VSS}
N 1200 -240 1200 0 {lab=N1}
N 1200 0 1260 0 {lab=N1}
N 1300 -30 1300 -50 {lab=VSS}
N 1300 -50 1440 -50 {lab=VSS}
N 1440 -50 1440 0 {lab=VSS}
N 1300 0 1440 0 {lab=VSS}
N 1440 0 1440 50 {lab=VSS}
N 1300 30 1300 50 {lab=VSS}
N 1300 50 1440 50 {lab=VSS}
N 1440 50 1440 440 {lab=VSS}
N 1480 -240 1480 0 {lab=N1}
N 1480 0 1540 0 {lab=N1}
N 1580 -30 1580 -60 {lab=sm1}
N 1580 -60 1730 -60 {lab=sm1}
N 1730 -60 1730 60 {lab=sm1}
N 1580 30 1580 60 {lab=sm1}
N 1580 60 1730 60 {lab=sm1}
N 1580 60 1580 100 {lab=sm1}
N 1580 160 1580 440 {lab=VSS}
N 1730 60 1730 200 {lab=sm1}
N 1730 260 1730 300 {lab=VSM}
N 1580 0 1770 0 {lab=VSS}
N 1770 0 1770 440 {lab=VSS}
N 1800 -240 1800 0 {lab=N1}
N 1800 0 1860 0 {lab=N1}
N 1900 -30 1900 -60 {lab=sh1}
N 1900 -60 2050 -60 {lab=sh1}
N 2050 -60 2050 60 {lab=sh1}
N 1900 30 1900 60 {lab=sh1}
N 1900 60 2050 60 {lab=sh1}
N 1900 60 1900 100 {lab=sh1}
N 1900 160 1900 440 {lab=VSS}
N 2050 60 2050 200 {lab=sh1}
N 2050 260 2050 360 {lab=VSH}
N 1900 0 2090 0 {lab=VSS}
N 2090 0 2090 440 {lab=VSS}
T {13 fingers, S/D on VSS} 1215 -150 0 0 0.25 0.25 {}
T {12 fingers, S/D on VSM} 1495 -150 0 0 0.25 0.25 {}
T {12 fingers, S/D on VSH} 1815 -150 0 0 0.25 0.25 {}
T {N1: 151.5 fF at mid-range, 37 fingers} 1100 470 0 0 0.3 0.3 {}
T {CBB1 19.5 um, CBC1 19.5 um square} 1100 510 0 0 0.3 0.3 {}
T {CW1 5.0 fF estimated wire load} 1100 550 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 2260 -320 0 0 {name=RB2 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {capa.sym} 2260 -180 0 1 {name=CW2 value=5.7f m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2380 0 0 0 {name=MA2[15:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2660 0 0 0 {name=MB2[14:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2680 130 0 0 {name=CBB2 model=cap_cmim w=22.0e-6 l=22.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2830 230 2 0 {name=RSB2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 2760 -60 0 0 {name=l_sm2 lab=sm2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2980 0 0 0 {name=MC2[14:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 130 0 0 {name=CBC2 model=cap_cmim w=22.0e-6 l=22.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3150 230 2 0 {name=RSC2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 3080 -60 0 0 {name=l_sh2 lab=sh2}
N 2200 -240 2260 -240 {lab=N2}
N 2260 -240 2300 -240 {lab=N2}
N 2300 -240 2580 -240 {lab=N2}
N 2580 -240 2900 -240 {lab=N2}
N 2260 -400 2260 -350 {lab=VCTL}
N 2260 -290 2260 -240 {lab=N2}
N 2260 -240 2260 -210 {lab=N2}
N 2260 -150 2260 440 {lab=VSS}
N 2300 -240 2300 0 {lab=N2}
N 2300 0 2360 0 {lab=N2}
N 2400 -30 2400 -50 {lab=VSS}
N 2400 -50 2540 -50 {lab=VSS}
N 2540 -50 2540 0 {lab=VSS}
N 2400 0 2540 0 {lab=VSS}
N 2540 0 2540 50 {lab=VSS}
N 2400 30 2400 50 {lab=VSS}
N 2400 50 2540 50 {lab=VSS}
N 2540 50 2540 440 {lab=VSS}
N 2580 -240 2580 0 {lab=N2}
N 2580 0 2640 0 {lab=N2}
N 2680 -30 2680 -60 {lab=sm2}
N 2680 -60 2830 -60 {lab=sm2}
N 2830 -60 2830 60 {lab=sm2}
N 2680 30 2680 60 {lab=sm2}
N 2680 60 2830 60 {lab=sm2}
N 2680 60 2680 100 {lab=sm2}
N 2680 160 2680 440 {lab=VSS}
N 2830 60 2830 200 {lab=sm2}
N 2830 260 2830 300 {lab=VSM}
N 2680 0 2870 0 {lab=VSS}
N 2870 0 2870 440 {lab=VSS}
N 2900 -240 2900 0 {lab=N2}
N 2900 0 2960 0 {lab=N2}
N 3000 -30 3000 -60 {lab=sh2}
N 3000 -60 3150 -60 {lab=sh2}
N 3150 -60 3150 60 {lab=sh2}
N 3000 30 3000 60 {lab=sh2}
N 3000 60 3150 60 {lab=sh2}
N 3000 60 3000 100 {lab=sh2}
N 3000 160 3000 440 {lab=VSS}
N 3150 60 3150 200 {lab=sh2}
N 3150 260 3150 360 {lab=VSH}
N 3000 0 3190 0 {lab=VSS}
N 3190 0 3190 440 {lab=VSS}
T {16 fingers, S/D on VSS} 2315 -150 0 0 0.25 0.25 {}
T {15 fingers, S/D on VSM} 2595 -150 0 0 0.25 0.25 {}
T {15 fingers, S/D on VSH} 2915 -150 0 0 0.25 0.25 {}
T {N2: 184.5 fF at mid-range, 46 fingers} 2200 470 0 0 0.3 0.3 {}
T {CBB2 22.0 um, CBC2 22.0 um square} 2200 510 0 0 0.3 0.3 {}
T {CW2 5.7 fF estimated wire load} 2200 550 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 3360 -320 0 0 {name=RB3 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {capa.sym} 3360 -180 0 1 {name=CW3 value=6.5f m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3480 0 0 0 {name=MA3[18:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3760 0 0 0 {name=MB3[18:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3780 130 0 0 {name=CBB3 model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3930 230 2 0 {name=RSB3 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 3860 -60 0 0 {name=l_sm3 lab=sm3}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4080 0 0 0 {name=MC3[17:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4100 130 0 0 {name=CBC3 model=cap_cmim w=24.0e-6 l=24.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4250 230 2 0 {name=RSC3 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 4180 -60 0 0 {name=l_sh3 lab=sh3}
N 3300 -240 3360 -240 {lab=N3}
N 3360 -240 3400 -240 {lab=N3}
N 3400 -240 3680 -240 {lab=N3}
N 3680 -240 4000 -240 {lab=N3}
N 3360 -400 3360 -350 {lab=VCTL}
N 3360 -290 3360 -240 {lab=N3}
N 3360 -240 3360 -210 {lab=N3}
N 3360 -150 3360 440 {lab=VSS}
N 3400 -240 3400 0 {lab=N3}
N 3400 0 3460 0 {lab=N3}
N 3500 -30 3500 -50 {lab=VSS}
N 3500 -50 3640 -50 {lab=VSS}
N 3640 -50 3640 0 {lab=VSS}
N 3500 0 3640 0 {lab=VSS}
N 3640 0 3640 50 {lab=VSS}
N 3500 30 3500 50 {lab=VSS}
N 3500 50 3640 50 {lab=VSS}
N 3640 50 3640 440 {lab=VSS}
N 3680 -240 3680 0 {lab=N3}
N 3680 0 3740 0 {lab=N3}
N 3780 -30 3780 -60 {lab=sm3}
N 3780 -60 3930 -60 {lab=sm3}
N 3930 -60 3930 60 {lab=sm3}
N 3780 30 3780 60 {lab=sm3}
N 3780 60 3930 60 {lab=sm3}
N 3780 60 3780 100 {lab=sm3}
N 3780 160 3780 440 {lab=VSS}
N 3930 60 3930 200 {lab=sm3}
N 3930 260 3930 300 {lab=VSM}
N 3780 0 3970 0 {lab=VSS}
N 3970 0 3970 440 {lab=VSS}
N 4000 -240 4000 0 {lab=N3}
N 4000 0 4060 0 {lab=N3}
N 4100 -30 4100 -60 {lab=sh3}
N 4100 -60 4250 -60 {lab=sh3}
N 4250 -60 4250 60 {lab=sh3}
N 4100 30 4100 60 {lab=sh3}
N 4100 60 4250 60 {lab=sh3}
N 4100 60 4100 100 {lab=sh3}
N 4100 160 4100 440 {lab=VSS}
N 4250 60 4250 200 {lab=sh3}
N 4250 260 4250 360 {lab=VSH}
N 4100 0 4290 0 {lab=VSS}
N 4290 0 4290 440 {lab=VSS}
T {19 fingers, S/D on VSS} 3415 -150 0 0 0.25 0.25 {}
T {19 fingers, S/D on VSM} 3695 -150 0 0 0.25 0.25 {}
T {18 fingers, S/D on VSH} 4015 -150 0 0 0.25 0.25 {}
T {N3: 224.7 fF at mid-range, 56 fingers} 3300 470 0 0 0.3 0.3 {}
T {CBB3 24.5 um, CBC3 24.0 um square} 3300 510 0 0 0.3 0.3 {}
T {CW3 6.5 fF estimated wire load} 3300 550 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 4460 -320 0 0 {name=RB4 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {capa.sym} 4460 -180 0 1 {name=CW4 value=7.5f m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4580 0 0 0 {name=MA4[22:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4860 0 0 0 {name=MB4[22:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4880 130 0 0 {name=CBB4 model=cap_cmim w=27.0e-6 l=27.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5030 230 2 0 {name=RSB4 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 4960 -60 0 0 {name=l_sm4 lab=sm4}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5180 0 0 0 {name=MC4[21:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5200 130 0 0 {name=CBC4 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5350 230 2 0 {name=RSC4 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 5280 -60 0 0 {name=l_sh4 lab=sh4}
N 4400 -240 4460 -240 {lab=N4}
N 4460 -240 4500 -240 {lab=N4}
N 4500 -240 4780 -240 {lab=N4}
N 4780 -240 5100 -240 {lab=N4}
N 4460 -400 4460 -350 {lab=VCTL}
N 4460 -290 4460 -240 {lab=N4}
N 4460 -240 4460 -210 {lab=N4}
N 4460 -150 4460 440 {lab=VSS}
N 4500 -240 4500 0 {lab=N4}
N 4500 0 4560 0 {lab=N4}
N 4600 -30 4600 -50 {lab=VSS}
N 4600 -50 4740 -50 {lab=VSS}
N 4740 -50 4740 0 {lab=VSS}
N 4600 0 4740 0 {lab=VSS}
N 4740 0 4740 50 {lab=VSS}
N 4600 30 4600 50 {lab=VSS}
N 4600 50 4740 50 {lab=VSS}
N 4740 50 4740 440 {lab=VSS}
N 4780 -240 4780 0 {lab=N4}
N 4780 0 4840 0 {lab=N4}
N 4880 -30 4880 -60 {lab=sm4}
N 4880 -60 5030 -60 {lab=sm4}
N 5030 -60 5030 60 {lab=sm4}
N 4880 30 4880 60 {lab=sm4}
N 4880 60 5030 60 {lab=sm4}
N 4880 60 4880 100 {lab=sm4}
N 4880 160 4880 440 {lab=VSS}
N 5030 60 5030 200 {lab=sm4}
N 5030 260 5030 300 {lab=VSM}
N 4880 0 5070 0 {lab=VSS}
N 5070 0 5070 440 {lab=VSS}
N 5100 -240 5100 0 {lab=N4}
N 5100 0 5160 0 {lab=N4}
N 5200 -30 5200 -60 {lab=sh4}
N 5200 -60 5350 -60 {lab=sh4}
N 5350 -60 5350 60 {lab=sh4}
N 5200 30 5200 60 {lab=sh4}
N 5200 60 5350 60 {lab=sh4}
N 5200 60 5200 100 {lab=sh4}
N 5200 160 5200 440 {lab=VSS}
N 5350 60 5350 200 {lab=sh4}
N 5350 260 5350 360 {lab=VSH}
N 5200 0 5390 0 {lab=VSS}
N 5390 0 5390 440 {lab=VSS}
T {23 fingers, S/D on VSS} 4515 -150 0 0 0.25 0.25 {}
T {23 fingers, S/D on VSM} 4795 -150 0 0 0.25 0.25 {}
T {22 fingers, S/D on VSH} 5115 -150 0 0 0.25 0.25 {}
T {N4: 273.7 fF at mid-range, 68 fingers} 4400 470 0 0 0.3 0.3 {}
T {CBB4 27.0 um, CBC4 26.5 um square} 4400 510 0 0 0.3 0.3 {}
T {CW4 7.5 fF estimated wire load} 4400 550 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 5560 -320 0 0 {name=RB5 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {capa.sym} 5560 -180 0 1 {name=CW5 value=8.0f m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5680 0 0 0 {name=MA5[24:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5960 0 0 0 {name=MB5[24:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5980 130 0 0 {name=CBB5 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6130 230 2 0 {name=RSB5 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 6060 -60 0 0 {name=l_sm5 lab=sm5}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6280 0 0 0 {name=MC5[24:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6300 130 0 0 {name=CBC5 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6450 230 2 0 {name=RSC5 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 6380 -60 0 0 {name=l_sh5 lab=sh5}
N 5500 -240 5560 -240 {lab=N5}
N 5560 -240 5600 -240 {lab=N5}
N 5600 -240 5880 -240 {lab=N5}
N 5880 -240 6200 -240 {lab=N5}
N 5560 -400 5560 -350 {lab=VCTL}
N 5560 -290 5560 -240 {lab=N5}
N 5560 -240 5560 -210 {lab=N5}
N 5560 -150 5560 440 {lab=VSS}
N 5600 -240 5600 0 {lab=N5}
N 5600 0 5660 0 {lab=N5}
N 5700 -30 5700 -50 {lab=VSS}
N 5700 -50 5840 -50 {lab=VSS}
N 5840 -50 5840 0 {lab=VSS}
N 5700 0 5840 0 {lab=VSS}
N 5840 0 5840 50 {lab=VSS}
N 5700 30 5700 50 {lab=VSS}
N 5700 50 5840 50 {lab=VSS}
N 5840 50 5840 440 {lab=VSS}
N 5880 -240 5880 0 {lab=N5}
N 5880 0 5940 0 {lab=N5}
N 5980 -30 5980 -60 {lab=sm5}
N 5980 -60 6130 -60 {lab=sm5}
N 6130 -60 6130 60 {lab=sm5}
N 5980 30 5980 60 {lab=sm5}
N 5980 60 6130 60 {lab=sm5}
N 5980 60 5980 100 {lab=sm5}
N 5980 160 5980 440 {lab=VSS}
N 6130 60 6130 200 {lab=sm5}
N 6130 260 6130 300 {lab=VSM}
N 5980 0 6170 0 {lab=VSS}
N 6170 0 6170 440 {lab=VSS}
N 6200 -240 6200 0 {lab=N5}
N 6200 0 6260 0 {lab=N5}
N 6300 -30 6300 -60 {lab=sh5}
N 6300 -60 6450 -60 {lab=sh5}
N 6450 -60 6450 60 {lab=sh5}
N 6300 30 6300 60 {lab=sh5}
N 6300 60 6450 60 {lab=sh5}
N 6300 60 6300 100 {lab=sh5}
N 6300 160 6300 440 {lab=VSS}
N 6450 60 6450 200 {lab=sh5}
N 6450 260 6450 360 {lab=VSH}
N 6300 0 6490 0 {lab=VSS}
N 6490 0 6490 440 {lab=VSS}
T {25 fingers, S/D on VSS} 5615 -150 0 0 0.25 0.25 {}
T {25 fingers, S/D on VSM} 5895 -150 0 0 0.25 0.25 {}
T {25 fingers, S/D on VSH} 6215 -150 0 0 0.25 0.25 {}
T {N5: 300.6 fF at mid-range, 75 fingers} 5500 470 0 0 0.3 0.3 {}
T {CBB5 28.0 um, CBC5 28.0 um square} 5500 510 0 0 0.3 0.3 {}
T {CW5 8.0 fF estimated wire load} 5500 550 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 6660 -320 0 0 {name=RB6 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {capa.sym} 6660 -180 0 1 {name=CW6 value=8.0f m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6780 0 0 0 {name=MA6[24:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7060 0 0 0 {name=MB6[24:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7080 130 0 0 {name=CBB6 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7230 230 2 0 {name=RSB6 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 7160 -60 0 0 {name=l_sm6 lab=sm6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7380 0 0 0 {name=MC6[24:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7400 130 0 0 {name=CBC6 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7550 230 2 0 {name=RSC6 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 7480 -60 0 0 {name=l_sh6 lab=sh6}
N 6600 -240 6660 -240 {lab=N6}
N 6660 -240 6700 -240 {lab=N6}
N 6700 -240 6980 -240 {lab=N6}
N 6980 -240 7300 -240 {lab=N6}
N 6660 -400 6660 -350 {lab=VCTL}
N 6660 -290 6660 -240 {lab=N6}
N 6660 -240 6660 -210 {lab=N6}
N 6660 -150 6660 440 {lab=VSS}
N 6700 -240 6700 0 {lab=N6}
N 6700 0 6760 0 {lab=N6}
N 6800 -30 6800 -50 {lab=VSS}
N 6800 -50 6940 -50 {lab=VSS}
N 6940 -50 6940 0 {lab=VSS}
N 6800 0 6940 0 {lab=VSS}
N 6940 0 6940 50 {lab=VSS}
N 6800 30 6800 50 {lab=VSS}
N 6800 50 6940 50 {lab=VSS}
N 6940 50 6940 440 {lab=VSS}
N 6980 -240 6980 0 {lab=N6}
N 6980 0 7040 0 {lab=N6}
N 7080 -30 7080 -60 {lab=sm6}
N 7080 -60 7230 -60 {lab=sm6}
N 7230 -60 7230 60 {lab=sm6}
N 7080 30 7080 60 {lab=sm6}
N 7080 60 7230 60 {lab=sm6}
N 7080 60 7080 100 {lab=sm6}
N 7080 160 7080 440 {lab=VSS}
N 7230 60 7230 200 {lab=sm6}
N 7230 260 7230 300 {lab=VSM}
N 7080 0 7270 0 {lab=VSS}
N 7270 0 7270 440 {lab=VSS}
N 7300 -240 7300 0 {lab=N6}
N 7300 0 7360 0 {lab=N6}
N 7400 -30 7400 -60 {lab=sh6}
N 7400 -60 7550 -60 {lab=sh6}
N 7550 -60 7550 60 {lab=sh6}
N 7400 30 7400 60 {lab=sh6}
N 7400 60 7550 60 {lab=sh6}
N 7400 60 7400 100 {lab=sh6}
N 7400 160 7400 440 {lab=VSS}
N 7550 60 7550 200 {lab=sh6}
N 7550 260 7550 360 {lab=VSH}
N 7400 0 7590 0 {lab=VSS}
N 7590 0 7590 440 {lab=VSS}
T {25 fingers, S/D on VSS} 6715 -150 0 0 0.25 0.25 {}
T {25 fingers, S/D on VSM} 6995 -150 0 0 0.25 0.25 {}
T {25 fingers, S/D on VSH} 7315 -150 0 0 0.25 0.25 {}
T {N6: 300.6 fF at mid-range, 75 fingers} 6600 470 0 0 0.3 0.3 {}
T {CBB6 28.0 um, CBC6 28.0 um square} 6600 510 0 0 0.3 0.3 {}
T {CW6 8.0 fF estimated wire load} 6600 550 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 7760 -320 0 0 {name=RB7 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {capa.sym} 7760 -180 0 1 {name=CW7 value=7.5f m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7880 0 0 0 {name=MA7[22:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8160 0 0 0 {name=MB7[22:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8180 130 0 0 {name=CBB7 model=cap_cmim w=27.0e-6 l=27.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8330 230 2 0 {name=RSB7 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 8260 -60 0 0 {name=l_sm7 lab=sm7}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8480 0 0 0 {name=MC7[21:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8500 130 0 0 {name=CBC7 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8650 230 2 0 {name=RSC7 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 8580 -60 0 0 {name=l_sh7 lab=sh7}
N 7700 -240 7760 -240 {lab=N7}
N 7760 -240 7800 -240 {lab=N7}
N 7800 -240 8080 -240 {lab=N7}
N 8080 -240 8400 -240 {lab=N7}
N 7760 -400 7760 -350 {lab=VCTL}
N 7760 -290 7760 -240 {lab=N7}
N 7760 -240 7760 -210 {lab=N7}
N 7760 -150 7760 440 {lab=VSS}
N 7800 -240 7800 0 {lab=N7}
N 7800 0 7860 0 {lab=N7}
N 7900 -30 7900 -50 {lab=VSS}
N 7900 -50 8040 -50 {lab=VSS}
N 8040 -50 8040 0 {lab=VSS}
N 7900 0 8040 0 {lab=VSS}
N 8040 0 8040 50 {lab=VSS}
N 7900 30 7900 50 {lab=VSS}
N 7900 50 8040 50 {lab=VSS}
N 8040 50 8040 440 {lab=VSS}
N 8080 -240 8080 0 {lab=N7}
N 8080 0 8140 0 {lab=N7}
N 8180 -30 8180 -60 {lab=sm7}
N 8180 -60 8330 -60 {lab=sm7}
N 8330 -60 8330 60 {lab=sm7}
N 8180 30 8180 60 {lab=sm7}
N 8180 60 8330 60 {lab=sm7}
N 8180 60 8180 100 {lab=sm7}
N 8180 160 8180 440 {lab=VSS}
N 8330 60 8330 200 {lab=sm7}
N 8330 260 8330 300 {lab=VSM}
N 8180 0 8370 0 {lab=VSS}
N 8370 0 8370 440 {lab=VSS}
N 8400 -240 8400 0 {lab=N7}
N 8400 0 8460 0 {lab=N7}
N 8500 -30 8500 -60 {lab=sh7}
N 8500 -60 8650 -60 {lab=sh7}
N 8650 -60 8650 60 {lab=sh7}
N 8500 30 8500 60 {lab=sh7}
N 8500 60 8650 60 {lab=sh7}
N 8500 60 8500 100 {lab=sh7}
N 8500 160 8500 440 {lab=VSS}
N 8650 60 8650 200 {lab=sh7}
N 8650 260 8650 360 {lab=VSH}
N 8500 0 8690 0 {lab=VSS}
N 8690 0 8690 440 {lab=VSS}
T {23 fingers, S/D on VSS} 7815 -150 0 0 0.25 0.25 {}
T {23 fingers, S/D on VSM} 8095 -150 0 0 0.25 0.25 {}
T {22 fingers, S/D on VSH} 8415 -150 0 0 0.25 0.25 {}
T {N7: 273.7 fF at mid-range, 68 fingers} 7700 470 0 0 0.3 0.3 {}
T {CBB7 27.0 um, CBC7 26.5 um square} 7700 510 0 0 0.3 0.3 {}
T {CW7 7.5 fF estimated wire load} 7700 550 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 8860 -320 0 0 {name=RB8 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {capa.sym} 8860 -180 0 1 {name=CW8 value=6.5f m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8980 0 0 0 {name=MA8[18:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 9260 0 0 0 {name=MB8[18:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 9280 130 0 0 {name=CBB8 model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 9430 230 2 0 {name=RSB8 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 9360 -60 0 0 {name=l_sm8 lab=sm8}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 9580 0 0 0 {name=MC8[17:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 9600 130 0 0 {name=CBC8 model=cap_cmim w=24.0e-6 l=24.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 9750 230 2 0 {name=RSC8 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 9680 -60 0 0 {name=l_sh8 lab=sh8}
N 8800 -240 8860 -240 {lab=N8}
N 8860 -240 8900 -240 {lab=N8}
N 8900 -240 9180 -240 {lab=N8}
N 9180 -240 9500 -240 {lab=N8}
N 8860 -400 8860 -350 {lab=VCTL}
N 8860 -290 8860 -240 {lab=N8}
N 8860 -240 8860 -210 {lab=N8}
N 8860 -150 8860 440 {lab=VSS}
N 8900 -240 8900 0 {lab=N8}
N 8900 0 8960 0 {lab=N8}
N 9000 -30 9000 -50 {lab=VSS}
N 9000 -50 9140 -50 {lab=VSS}
N 9140 -50 9140 0 {lab=VSS}
N 9000 0 9140 0 {lab=VSS}
N 9140 0 9140 50 {lab=VSS}
N 9000 30 9000 50 {lab=VSS}
N 9000 50 9140 50 {lab=VSS}
N 9140 50 9140 440 {lab=VSS}
N 9180 -240 9180 0 {lab=N8}
N 9180 0 9240 0 {lab=N8}
N 9280 -30 9280 -60 {lab=sm8}
N 9280 -60 9430 -60 {lab=sm8}
N 9430 -60 9430 60 {lab=sm8}
N 9280 30 9280 60 {lab=sm8}
N 9280 60 9430 60 {lab=sm8}
N 9280 60 9280 100 {lab=sm8}
N 9280 160 9280 440 {lab=VSS}
N 9430 60 9430 200 {lab=sm8}
N 9430 260 9430 300 {lab=VSM}
N 9280 0 9470 0 {lab=VSS}
N 9470 0 9470 440 {lab=VSS}
N 9500 -240 9500 0 {lab=N8}
N 9500 0 9560 0 {lab=N8}
N 9600 -30 9600 -60 {lab=sh8}
N 9600 -60 9750 -60 {lab=sh8}
N 9750 -60 9750 60 {lab=sh8}
N 9600 30 9600 60 {lab=sh8}
N 9600 60 9750 60 {lab=sh8}
N 9600 60 9600 100 {lab=sh8}
N 9600 160 9600 440 {lab=VSS}
N 9750 60 9750 200 {lab=sh8}
N 9750 260 9750 360 {lab=VSH}
N 9600 0 9790 0 {lab=VSS}
N 9790 0 9790 440 {lab=VSS}
T {19 fingers, S/D on VSS} 8915 -150 0 0 0.25 0.25 {}
T {19 fingers, S/D on VSM} 9195 -150 0 0 0.25 0.25 {}
T {18 fingers, S/D on VSH} 9515 -150 0 0 0.25 0.25 {}
T {N8: 224.7 fF at mid-range, 56 fingers} 8800 470 0 0 0.3 0.3 {}
T {CBB8 24.5 um, CBC8 24.0 um square} 8800 510 0 0 0.3 0.3 {}
T {CW8 6.5 fF estimated wire load} 8800 550 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 9960 -320 0 0 {name=RB9 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {capa.sym} 9960 -180 0 1 {name=CW9 value=5.7f m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 10080 0 0 0 {name=MA9[15:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 10360 0 0 0 {name=MB9[14:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 10380 130 0 0 {name=CBB9 model=cap_cmim w=22.0e-6 l=22.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 10530 230 2 0 {name=RSB9 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 10460 -60 0 0 {name=l_sm9 lab=sm9}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 10680 0 0 0 {name=MC9[14:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 10700 130 0 0 {name=CBC9 model=cap_cmim w=22.0e-6 l=22.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 10850 230 2 0 {name=RSC9 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 10780 -60 0 0 {name=l_sh9 lab=sh9}
N 9900 -240 9960 -240 {lab=N9}
N 9960 -240 10000 -240 {lab=N9}
N 10000 -240 10280 -240 {lab=N9}
N 10280 -240 10600 -240 {lab=N9}
N 9960 -400 9960 -350 {lab=VCTL}
N 9960 -290 9960 -240 {lab=N9}
N 9960 -240 9960 -210 {lab=N9}
N 9960 -150 9960 440 {lab=VSS}
N 10000 -240 10000 0 {lab=N9}
N 10000 0 10060 0 {lab=N9}
N 10100 -30 10100 -50 {lab=VSS}
N 10100 -50 10240 -50 {lab=VSS}
N 10240 -50 10240 0 {lab=VSS}
N 10100 0 10240 0 {lab=VSS}
N 10240 0 10240 50 {lab=VSS}
N 10100 30 10100 50 {lab=VSS}
N 10100 50 10240 50 {lab=VSS}
N 10240 50 10240 440 {lab=VSS}
N 10280 -240 10280 0 {lab=N9}
N 10280 0 10340 0 {lab=N9}
N 10380 -30 10380 -60 {lab=sm9}
N 10380 -60 10530 -60 {lab=sm9}
N 10530 -60 10530 60 {lab=sm9}
N 10380 30 10380 60 {lab=sm9}
N 10380 60 10530 60 {lab=sm9}
N 10380 60 10380 100 {lab=sm9}
N 10380 160 10380 440 {lab=VSS}
N 10530 60 10530 200 {lab=sm9}
N 10530 260 10530 300 {lab=VSM}
N 10380 0 10570 0 {lab=VSS}
N 10570 0 10570 440 {lab=VSS}
N 10600 -240 10600 0 {lab=N9}
N 10600 0 10660 0 {lab=N9}
N 10700 -30 10700 -60 {lab=sh9}
N 10700 -60 10850 -60 {lab=sh9}
N 10850 -60 10850 60 {lab=sh9}
N 10700 30 10700 60 {lab=sh9}
N 10700 60 10850 60 {lab=sh9}
N 10700 60 10700 100 {lab=sh9}
N 10700 160 10700 440 {lab=VSS}
N 10850 60 10850 200 {lab=sh9}
N 10850 260 10850 360 {lab=VSH}
N 10700 0 10890 0 {lab=VSS}
N 10890 0 10890 440 {lab=VSS}
T {16 fingers, S/D on VSS} 10015 -150 0 0 0.25 0.25 {}
T {15 fingers, S/D on VSM} 10295 -150 0 0 0.25 0.25 {}
T {15 fingers, S/D on VSH} 10615 -150 0 0 0.25 0.25 {}
T {N9: 184.5 fF at mid-range, 46 fingers} 9900 470 0 0 0.3 0.3 {}
T {CBB9 22.0 um, CBC9 22.0 um square} 9900 510 0 0 0.3 0.3 {}
T {CW9 5.7 fF estimated wire load} 9900 550 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 11060 -320 0 0 {name=RB10 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {capa.sym} 11060 -180 0 1 {name=CW10 value=5.0f m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 11180 0 0 0 {name=MA10[12:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 11460 0 0 0 {name=MB10[11:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 11480 130 0 0 {name=CBB10 model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 11630 230 2 0 {name=RSB10 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 11560 -60 0 0 {name=l_sm10 lab=sm10}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 11780 0 0 0 {name=MC10[11:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 11800 130 0 0 {name=CBC10 model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 11950 230 2 0 {name=RSC10 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 11880 -60 0 0 {name=l_sh10 lab=sh10}
N 11000 -240 11060 -240 {lab=N10}
N 11060 -240 11100 -240 {lab=N10}
N 11100 -240 11380 -240 {lab=N10}
N 11380 -240 11700 -240 {lab=N10}
N 11060 -400 11060 -350 {lab=VCTL}
N 11060 -290 11060 -240 {lab=N10}
N 11060 -240 11060 -210 {lab=N10}
N 11060 -150 11060 440 {lab=VSS}
N 11100 -240 11100 0 {lab=N10}
N 11100 0 11160 0 {lab=N10}
N 11200 -30 11200 -50 {lab=VSS}
N 11200 -50 11340 -50 {lab=VSS}
N 11340 -50 11340 0 {lab=VSS}
N 11200 0 11340 0 {lab=VSS}
N 11340 0 11340 50 {lab=VSS}
N 11200 30 11200 50 {lab=VSS}
N 11200 50 11340 50 {lab=VSS}
N 11340 50 11340 440 {lab=VSS}
N 11380 -240 11380 0 {lab=N10}
N 11380 0 11440 0 {lab=N10}
N 11480 -30 11480 -60 {lab=sm10}
N 11480 -60 11630 -60 {lab=sm10}
N 11630 -60 11630 60 {lab=sm10}
N 11480 30 11480 60 {lab=sm10}
N 11480 60 11630 60 {lab=sm10}
N 11480 60 11480 100 {lab=sm10}
N 11480 160 11480 440 {lab=VSS}
N 11630 60 11630 200 {lab=sm10}
N 11630 260 11630 300 {lab=VSM}
N 11480 0 11670 0 {lab=VSS}
N 11670 0 11670 440 {lab=VSS}
N 11700 -240 11700 0 {lab=N10}
N 11700 0 11760 0 {lab=N10}
N 11800 -30 11800 -60 {lab=sh10}
N 11800 -60 11950 -60 {lab=sh10}
N 11950 -60 11950 60 {lab=sh10}
N 11800 30 11800 60 {lab=sh10}
N 11800 60 11950 60 {lab=sh10}
N 11800 60 11800 100 {lab=sh10}
N 11800 160 11800 440 {lab=VSS}
N 11950 60 11950 200 {lab=sh10}
N 11950 260 11950 360 {lab=VSH}
N 11800 0 11990 0 {lab=VSS}
N 11990 0 11990 440 {lab=VSS}
T {13 fingers, S/D on VSS} 11115 -150 0 0 0.25 0.25 {}
T {12 fingers, S/D on VSM} 11395 -150 0 0 0.25 0.25 {}
T {12 fingers, S/D on VSH} 11715 -150 0 0 0.25 0.25 {}
T {N10: 151.5 fF at mid-range, 37 fingers} 11000 470 0 0 0.3 0.3 {}
T {CBB10 19.5 um, CBC10 19.5 um square} 11000 510 0 0 0.3 0.3 {}
T {CW10 5.0 fF estimated wire load} 11000 550 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 12160 -320 0 0 {name=RB11 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {capa.sym} 12160 -180 0 1 {name=CW11 value=3.4f m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 12280 0 0 0 {name=MA11[5:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 12560 0 0 0 {name=MB11[5:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 12580 130 0 0 {name=CBB11 model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 12730 230 2 0 {name=RSB11 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 12660 -60 0 0 {name=l_sm11 lab=sm11}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 12880 0 0 0 {name=MC11[4:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 12900 130 0 0 {name=CBC11 model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 13050 230 2 0 {name=RSC11 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 12980 -60 0 0 {name=l_sh11 lab=sh11}
N 12100 -240 12160 -240 {lab=N11}
N 12160 -240 12200 -240 {lab=N11}
N 12200 -240 12480 -240 {lab=N11}
N 12480 -240 12800 -240 {lab=N11}
N 12160 -400 12160 -350 {lab=VCTL}
N 12160 -290 12160 -240 {lab=N11}
N 12160 -240 12160 -210 {lab=N11}
N 12160 -150 12160 440 {lab=VSS}
N 12200 -240 12200 0 {lab=N11}
N 12200 0 12260 0 {lab=N11}
N 12300 -30 12300 -50 {lab=VSS}
N 12300 -50 12440 -50 {lab=VSS}
N 12440 -50 12440 0 {lab=VSS}
N 12300 0 12440 0 {lab=VSS}
N 12440 0 12440 50 {lab=VSS}
N 12300 30 12300 50 {lab=VSS}
N 12300 50 12440 50 {lab=VSS}
N 12440 50 12440 440 {lab=VSS}
N 12480 -240 12480 0 {lab=N11}
N 12480 0 12540 0 {lab=N11}
N 12580 -30 12580 -60 {lab=sm11}
N 12580 -60 12730 -60 {lab=sm11}
N 12730 -60 12730 60 {lab=sm11}
N 12580 30 12580 60 {lab=sm11}
N 12580 60 12730 60 {lab=sm11}
N 12580 60 12580 100 {lab=sm11}
N 12580 160 12580 440 {lab=VSS}
N 12730 60 12730 200 {lab=sm11}
N 12730 260 12730 300 {lab=VSM}
N 12580 0 12770 0 {lab=VSS}
N 12770 0 12770 440 {lab=VSS}
N 12800 -240 12800 0 {lab=N11}
N 12800 0 12860 0 {lab=N11}
N 12900 -30 12900 -60 {lab=sh11}
N 12900 -60 13050 -60 {lab=sh11}
N 13050 -60 13050 60 {lab=sh11}
N 12900 30 12900 60 {lab=sh11}
N 12900 60 13050 60 {lab=sh11}
N 12900 60 12900 100 {lab=sh11}
N 12900 160 12900 440 {lab=VSS}
N 13050 60 13050 200 {lab=sh11}
N 13050 260 13050 360 {lab=VSH}
N 12900 0 13090 0 {lab=VSS}
N 13090 0 13090 440 {lab=VSS}
T {6 fingers, S/D on VSS} 12215 -150 0 0 0.25 0.25 {}
T {6 fingers, S/D on VSM} 12495 -150 0 0 0.25 0.25 {}
T {5 fingers, S/D on VSH} 12815 -150 0 0 0.25 0.25 {}
T {N11: 68.3 fF at mid-range, 17 fingers} 12100 470 0 0 0.3 0.3 {}
T {CBB11 14.0 um, CBC11 12.5 um square} 12100 510 0 0 0.3 0.3 {}
T {CW11 3.4 fF estimated wire load} 12100 550 0 0 0.3 0.3 {}
