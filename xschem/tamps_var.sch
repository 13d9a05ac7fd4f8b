v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -240 0 1 {name=p1 lab=N0}
C {iopin.sym} 1420 -240 0 1 {name=p2 lab=N1}
C {iopin.sym} 2840 -240 0 1 {name=p3 lab=N2}
C {iopin.sym} 4260 -240 0 1 {name=p4 lab=N3}
C {iopin.sym} 5680 -240 0 1 {name=p5 lab=N4}
C {iopin.sym} 7100 -240 0 1 {name=p6 lab=N5}
C {iopin.sym} 8520 -240 0 1 {name=p7 lab=N6}
C {iopin.sym} 9940 -240 0 1 {name=p8 lab=N7}
C {iopin.sym} 11360 -240 0 1 {name=p9 lab=N8}
C {iopin.sym} 12780 -240 0 1 {name=p10 lab=N9}
C {iopin.sym} 14200 -240 0 1 {name=p11 lab=N10}
C {iopin.sym} 15620 -240 0 1 {name=p12 lab=N11}
C {iopin.sym} -200 -400 0 1 {name=p13 lab=VCTL}
C {iopin.sym} -200 400 0 1 {name=p14 lab=VSH}
C {iopin.sym} -200 360 0 1 {name=p15 lab=VSM}
C {iopin.sym} -200 300 0 1 {name=p16 lab=VSL}
C {iopin.sym} -200 440 0 1 {name=p17 lab=VSS}
T {tamps_var: varactor banks of the tapered line, one bank per shunt node, N0 to N11 in line order} -200 -780 0 0 0.6 0.6 {}
T {Finger counts from the taper analysis table, model/taper.py (python3 -m model.taper): the mid-range C of each node in whole drawn fingers, each with its share of the extracted strap wiring} -200 -700 0 0 0.4 0.4 {}
T {Unit finger l=0.19u w=2u ng=1 rfmode=1: the best ratio against Q at 24 GHz among single fingers} -200 -650 0 0 0.4 0.4 {}
T {A quarter of each bank has S/D on VSS, a quarter each on VSL, VSM and VSH (the odd fingers on the raised groups), so the summed C(V) is spread over VCTL} -200 -600 0 0 0.4 0.4 {}
T {RB (R_b, 24 kohm) feeds VCTL to its node. RS (5 kohm) keeps the RF current on the local bypass CB, sized at 8x the group's C at code 31 (1.5 fF/um2). CB is two cmims 26.1 um high, one above and one below the fingers in the layout, each with half the area; the height sets the strip's and with it the banks' width} -200 -550 0 0 0.4 0.4 {}
N -200 -400 16990 -400 {lab=VCTL}
N -200 300 16990 300 {lab=VSL}
N -200 360 16990 360 {lab=VSM}
N -200 400 16990 400 {lab=VSH}
N -200 440 16990 440 {lab=VSS}

C {sg13g2_pr/rppd.sym} 60 -320 0 0 {name=RB0 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 180 0 0 0 {name=MA0[4:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 460 0 0 0 {name=ML0[4:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 130 0 0 {name=CBL0[1:0] model=cap_cmim w=3.00e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 630 230 2 0 {name=RSL0 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 560 -60 0 0 {name=l_sl0 lab=sl0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 780 0 0 0 {name=MM0[4:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1100 0 0 0 {name=MH0[4:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 130 0 0 {name=CBM0[1:0] model=cap_cmim w=3.00e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 130 0 0 {name=CBH0[1:0] model=cap_cmim w=3.00e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 950 230 2 0 {name=RSM0 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {sg13g2_pr/rppd.sym} 1270 230 2 0 {name=RSH0 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 880 -60 0 0 {name=l_sm0 lab=sm0}
C {lab_wire.sym} 1200 -60 0 0 {name=l_sh0 lab=sh0}
N 0 -240 60 -240 {lab=N0}
N 60 -240 100 -240 {lab=N0}
N 100 -240 380 -240 {lab=N0}
N 380 -240 700 -240 {lab=N0}
N 700 -240 1020 -240 {lab=N0}
N 60 -400 60 -350 {lab=VCTL}
N 60 -290 60 -240 {lab=N0}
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
N 480 -30 480 -60 {lab=sl0}
N 480 -60 630 -60 {lab=sl0}
N 630 -60 630 60 {lab=sl0}
N 480 30 480 60 {lab=sl0}
N 480 60 630 60 {lab=sl0}
N 480 60 480 100 {lab=sl0}
N 480 160 480 440 {lab=VSS}
N 630 60 630 200 {lab=sl0}
N 630 260 630 300 {lab=VSL}
N 480 0 670 0 {lab=VSS}
N 670 0 670 440 {lab=VSS}
N 700 -240 700 0 {lab=N0}
N 1020 -240 1020 0 {lab=N0}
N 700 0 760 0 {lab=N0}
N 1020 0 1080 0 {lab=N0}
N 800 -30 800 -60 {lab=sm0}
N 1120 -30 1120 -60 {lab=sh0}
N 800 -60 950 -60 {lab=sm0}
N 1120 -60 1270 -60 {lab=sh0}
N 950 -60 950 60 {lab=sm0}
N 1270 -60 1270 60 {lab=sh0}
N 800 30 800 60 {lab=sm0}
N 1120 30 1120 60 {lab=sh0}
N 800 60 950 60 {lab=sm0}
N 1120 60 1270 60 {lab=sh0}
N 800 60 800 100 {lab=sm0}
N 1120 60 1120 100 {lab=sh0}
N 800 160 800 440 {lab=VSS}
N 1120 160 1120 440 {lab=VSS}
N 950 60 950 200 {lab=sm0}
N 1270 60 1270 200 {lab=sh0}
N 950 260 950 360 {lab=VSM}
N 1270 260 1270 400 {lab=VSH}
N 800 0 990 0 {lab=VSS}
N 1120 0 1310 0 {lab=VSS}
N 990 0 990 440 {lab=VSS}
N 1310 0 1310 440 {lab=VSS}
T {5 fingers, S/D on VSS} 115 -150 0 0 0.25 0.25 {}
T {5 fingers, S/D on VSL} 395 -150 0 0 0.25 0.25 {}
T {5 fingers, S/D on VSM} 715 -150 0 0 0.25 0.25 {}
T {5 fingers, S/D on VSH} 1035 -150 0 0 0.25 0.25 {}
T {N0: 68.3 fF at mid-range, 20 fingers} 0 470 0 0 0.3 0.3 {}
T {CBL0 2 x 3.00 um, CBM0 2 x 3.00 um, CBH0 2 x 3.00 um wide, 26.1 um high} 0 510 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 1480 -320 0 0 {name=RB1 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 0 0 0 {name=MA1[10:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1880 0 0 0 {name=ML1[10:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 130 0 0 {name=CBL1[1:0] model=cap_cmim w=6.63e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2050 230 2 0 {name=RSL1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 1980 -60 0 0 {name=l_sl1 lab=sl1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 0 0 0 {name=MM1[10:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2520 0 0 0 {name=MH1[10:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2220 130 0 0 {name=CBM1[1:0] model=cap_cmim w=6.63e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2540 130 0 0 {name=CBH1[1:0] model=cap_cmim w=6.63e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2370 230 2 0 {name=RSM1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {sg13g2_pr/rppd.sym} 2690 230 2 0 {name=RSH1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 2300 -60 0 0 {name=l_sm1 lab=sm1}
C {lab_wire.sym} 2620 -60 0 0 {name=l_sh1 lab=sh1}
N 1420 -240 1480 -240 {lab=N1}
N 1480 -240 1520 -240 {lab=N1}
N 1520 -240 1800 -240 {lab=N1}
N 1800 -240 2120 -240 {lab=N1}
N 2120 -240 2440 -240 {lab=N1}
N 1480 -400 1480 -350 {lab=VCTL}
N 1480 -290 1480 -240 {lab=N1}
N 1520 -240 1520 0 {lab=N1}
N 1520 0 1580 0 {lab=N1}
N 1620 -30 1620 -50 {lab=VSS}
N 1620 -50 1760 -50 {lab=VSS}
N 1760 -50 1760 0 {lab=VSS}
N 1620 0 1760 0 {lab=VSS}
N 1760 0 1760 50 {lab=VSS}
N 1620 30 1620 50 {lab=VSS}
N 1620 50 1760 50 {lab=VSS}
N 1760 50 1760 440 {lab=VSS}
N 1800 -240 1800 0 {lab=N1}
N 1800 0 1860 0 {lab=N1}
N 1900 -30 1900 -60 {lab=sl1}
N 1900 -60 2050 -60 {lab=sl1}
N 2050 -60 2050 60 {lab=sl1}
N 1900 30 1900 60 {lab=sl1}
N 1900 60 2050 60 {lab=sl1}
N 1900 60 1900 100 {lab=sl1}
N 1900 160 1900 440 {lab=VSS}
N 2050 60 2050 200 {lab=sl1}
N 2050 260 2050 300 {lab=VSL}
N 1900 0 2090 0 {lab=VSS}
N 2090 0 2090 440 {lab=VSS}
N 2120 -240 2120 0 {lab=N1}
N 2440 -240 2440 0 {lab=N1}
N 2120 0 2180 0 {lab=N1}
N 2440 0 2500 0 {lab=N1}
N 2220 -30 2220 -60 {lab=sm1}
N 2540 -30 2540 -60 {lab=sh1}
N 2220 -60 2370 -60 {lab=sm1}
N 2540 -60 2690 -60 {lab=sh1}
N 2370 -60 2370 60 {lab=sm1}
N 2690 -60 2690 60 {lab=sh1}
N 2220 30 2220 60 {lab=sm1}
N 2540 30 2540 60 {lab=sh1}
N 2220 60 2370 60 {lab=sm1}
N 2540 60 2690 60 {lab=sh1}
N 2220 60 2220 100 {lab=sm1}
N 2540 60 2540 100 {lab=sh1}
N 2220 160 2220 440 {lab=VSS}
N 2540 160 2540 440 {lab=VSS}
N 2370 60 2370 200 {lab=sm1}
N 2690 60 2690 200 {lab=sh1}
N 2370 260 2370 360 {lab=VSM}
N 2690 260 2690 400 {lab=VSH}
N 2220 0 2410 0 {lab=VSS}
N 2540 0 2730 0 {lab=VSS}
N 2410 0 2410 440 {lab=VSS}
N 2730 0 2730 440 {lab=VSS}
T {11 fingers, S/D on VSS} 1535 -150 0 0 0.25 0.25 {}
T {11 fingers, S/D on VSL} 1815 -150 0 0 0.25 0.25 {}
T {11 fingers, S/D on VSM} 2135 -150 0 0 0.25 0.25 {}
T {11 fingers, S/D on VSH} 2455 -150 0 0 0.25 0.25 {}
T {N1: 151.5 fF at mid-range, 44 fingers} 1420 470 0 0 0.3 0.3 {}
T {CBL1 2 x 6.63 um, CBM1 2 x 6.63 um, CBH1 2 x 6.63 um wide, 26.1 um high} 1420 510 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 2900 -320 0 0 {name=RB2 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3020 0 0 0 {name=MA2[12:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3300 0 0 0 {name=ML2[12:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3320 130 0 0 {name=CBL2[1:0] model=cap_cmim w=8.13e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3470 230 2 0 {name=RSL2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 3400 -60 0 0 {name=l_sl2 lab=sl2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3620 0 0 0 {name=MM2[13:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3940 0 0 0 {name=MH2[13:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3640 130 0 0 {name=CBM2[1:0] model=cap_cmim w=8.52e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3960 130 0 0 {name=CBH2[1:0] model=cap_cmim w=8.52e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3790 230 2 0 {name=RSM2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {sg13g2_pr/rppd.sym} 4110 230 2 0 {name=RSH2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 3720 -60 0 0 {name=l_sm2 lab=sm2}
C {lab_wire.sym} 4040 -60 0 0 {name=l_sh2 lab=sh2}
N 2840 -240 2900 -240 {lab=N2}
N 2900 -240 2940 -240 {lab=N2}
N 2940 -240 3220 -240 {lab=N2}
N 3220 -240 3540 -240 {lab=N2}
N 3540 -240 3860 -240 {lab=N2}
N 2900 -400 2900 -350 {lab=VCTL}
N 2900 -290 2900 -240 {lab=N2}
N 2940 -240 2940 0 {lab=N2}
N 2940 0 3000 0 {lab=N2}
N 3040 -30 3040 -50 {lab=VSS}
N 3040 -50 3180 -50 {lab=VSS}
N 3180 -50 3180 0 {lab=VSS}
N 3040 0 3180 0 {lab=VSS}
N 3180 0 3180 50 {lab=VSS}
N 3040 30 3040 50 {lab=VSS}
N 3040 50 3180 50 {lab=VSS}
N 3180 50 3180 440 {lab=VSS}
N 3220 -240 3220 0 {lab=N2}
N 3220 0 3280 0 {lab=N2}
N 3320 -30 3320 -60 {lab=sl2}
N 3320 -60 3470 -60 {lab=sl2}
N 3470 -60 3470 60 {lab=sl2}
N 3320 30 3320 60 {lab=sl2}
N 3320 60 3470 60 {lab=sl2}
N 3320 60 3320 100 {lab=sl2}
N 3320 160 3320 440 {lab=VSS}
N 3470 60 3470 200 {lab=sl2}
N 3470 260 3470 300 {lab=VSL}
N 3320 0 3510 0 {lab=VSS}
N 3510 0 3510 440 {lab=VSS}
N 3540 -240 3540 0 {lab=N2}
N 3860 -240 3860 0 {lab=N2}
N 3540 0 3600 0 {lab=N2}
N 3860 0 3920 0 {lab=N2}
N 3640 -30 3640 -60 {lab=sm2}
N 3960 -30 3960 -60 {lab=sh2}
N 3640 -60 3790 -60 {lab=sm2}
N 3960 -60 4110 -60 {lab=sh2}
N 3790 -60 3790 60 {lab=sm2}
N 4110 -60 4110 60 {lab=sh2}
N 3640 30 3640 60 {lab=sm2}
N 3960 30 3960 60 {lab=sh2}
N 3640 60 3790 60 {lab=sm2}
N 3960 60 4110 60 {lab=sh2}
N 3640 60 3640 100 {lab=sm2}
N 3960 60 3960 100 {lab=sh2}
N 3640 160 3640 440 {lab=VSS}
N 3960 160 3960 440 {lab=VSS}
N 3790 60 3790 200 {lab=sm2}
N 4110 60 4110 200 {lab=sh2}
N 3790 260 3790 360 {lab=VSM}
N 4110 260 4110 400 {lab=VSH}
N 3640 0 3830 0 {lab=VSS}
N 3960 0 4150 0 {lab=VSS}
N 3830 0 3830 440 {lab=VSS}
N 4150 0 4150 440 {lab=VSS}
T {13 fingers, S/D on VSS} 2955 -150 0 0 0.25 0.25 {}
T {13 fingers, S/D on VSL} 3235 -150 0 0 0.25 0.25 {}
T {14 fingers, S/D on VSM} 3555 -150 0 0 0.25 0.25 {}
T {14 fingers, S/D on VSH} 3875 -150 0 0 0.25 0.25 {}
T {N2: 184.5 fF at mid-range, 54 fingers} 2840 470 0 0 0.3 0.3 {}
T {CBL2 2 x 8.13 um, CBM2 2 x 8.52 um, CBH2 2 x 8.52 um wide, 26.1 um high} 2840 510 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 4320 -320 0 0 {name=RB3 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4440 0 0 0 {name=MA3[15:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4720 0 0 0 {name=ML3[15:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4740 130 0 0 {name=CBL3[1:0] model=cap_cmim w=9.71e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4890 230 2 0 {name=RSL3 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 4820 -60 0 0 {name=l_sl3 lab=sl3}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5040 0 0 0 {name=MM3[15:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5360 0 0 0 {name=MH3[16:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5060 130 0 0 {name=CBM3[1:0] model=cap_cmim w=9.71e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5380 130 0 0 {name=CBH3[1:0] model=cap_cmim w=10.18e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5210 230 2 0 {name=RSM3 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {sg13g2_pr/rppd.sym} 5530 230 2 0 {name=RSH3 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 5140 -60 0 0 {name=l_sm3 lab=sm3}
C {lab_wire.sym} 5460 -60 0 0 {name=l_sh3 lab=sh3}
N 4260 -240 4320 -240 {lab=N3}
N 4320 -240 4360 -240 {lab=N3}
N 4360 -240 4640 -240 {lab=N3}
N 4640 -240 4960 -240 {lab=N3}
N 4960 -240 5280 -240 {lab=N3}
N 4320 -400 4320 -350 {lab=VCTL}
N 4320 -290 4320 -240 {lab=N3}
N 4360 -240 4360 0 {lab=N3}
N 4360 0 4420 0 {lab=N3}
N 4460 -30 4460 -50 {lab=VSS}
N 4460 -50 4600 -50 {lab=VSS}
N 4600 -50 4600 0 {lab=VSS}
N 4460 0 4600 0 {lab=VSS}
N 4600 0 4600 50 {lab=VSS}
N 4460 30 4460 50 {lab=VSS}
N 4460 50 4600 50 {lab=VSS}
N 4600 50 4600 440 {lab=VSS}
N 4640 -240 4640 0 {lab=N3}
N 4640 0 4700 0 {lab=N3}
N 4740 -30 4740 -60 {lab=sl3}
N 4740 -60 4890 -60 {lab=sl3}
N 4890 -60 4890 60 {lab=sl3}
N 4740 30 4740 60 {lab=sl3}
N 4740 60 4890 60 {lab=sl3}
N 4740 60 4740 100 {lab=sl3}
N 4740 160 4740 440 {lab=VSS}
N 4890 60 4890 200 {lab=sl3}
N 4890 260 4890 300 {lab=VSL}
N 4740 0 4930 0 {lab=VSS}
N 4930 0 4930 440 {lab=VSS}
N 4960 -240 4960 0 {lab=N3}
N 5280 -240 5280 0 {lab=N3}
N 4960 0 5020 0 {lab=N3}
N 5280 0 5340 0 {lab=N3}
N 5060 -30 5060 -60 {lab=sm3}
N 5380 -30 5380 -60 {lab=sh3}
N 5060 -60 5210 -60 {lab=sm3}
N 5380 -60 5530 -60 {lab=sh3}
N 5210 -60 5210 60 {lab=sm3}
N 5530 -60 5530 60 {lab=sh3}
N 5060 30 5060 60 {lab=sm3}
N 5380 30 5380 60 {lab=sh3}
N 5060 60 5210 60 {lab=sm3}
N 5380 60 5530 60 {lab=sh3}
N 5060 60 5060 100 {lab=sm3}
N 5380 60 5380 100 {lab=sh3}
N 5060 160 5060 440 {lab=VSS}
N 5380 160 5380 440 {lab=VSS}
N 5210 60 5210 200 {lab=sm3}
N 5530 60 5530 200 {lab=sh3}
N 5210 260 5210 360 {lab=VSM}
N 5530 260 5530 400 {lab=VSH}
N 5060 0 5250 0 {lab=VSS}
N 5380 0 5570 0 {lab=VSS}
N 5250 0 5250 440 {lab=VSS}
N 5570 0 5570 440 {lab=VSS}
T {16 fingers, S/D on VSS} 4375 -150 0 0 0.25 0.25 {}
T {16 fingers, S/D on VSL} 4655 -150 0 0 0.25 0.25 {}
T {16 fingers, S/D on VSM} 4975 -150 0 0 0.25 0.25 {}
T {17 fingers, S/D on VSH} 5295 -150 0 0 0.25 0.25 {}
T {N3: 224.7 fF at mid-range, 65 fingers} 4260 470 0 0 0.3 0.3 {}
T {CBL3 2 x 9.71 um, CBM3 2 x 9.71 um, CBH3 2 x 10.18 um wide, 26.1 um high} 4260 510 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 5740 -320 0 0 {name=RB4 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5860 0 0 0 {name=MA4[19:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6140 0 0 0 {name=ML4[19:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6160 130 0 0 {name=CBL4[1:0] model=cap_cmim w=12.00e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6310 230 2 0 {name=RSL4 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 6240 -60 0 0 {name=l_sl4 lab=sl4}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6460 0 0 0 {name=MM4[19:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6780 0 0 0 {name=MH4[19:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6480 130 0 0 {name=CBM4[1:0] model=cap_cmim w=12.00e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6800 130 0 0 {name=CBH4[1:0] model=cap_cmim w=12.00e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6630 230 2 0 {name=RSM4 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {sg13g2_pr/rppd.sym} 6950 230 2 0 {name=RSH4 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 6560 -60 0 0 {name=l_sm4 lab=sm4}
C {lab_wire.sym} 6880 -60 0 0 {name=l_sh4 lab=sh4}
N 5680 -240 5740 -240 {lab=N4}
N 5740 -240 5780 -240 {lab=N4}
N 5780 -240 6060 -240 {lab=N4}
N 6060 -240 6380 -240 {lab=N4}
N 6380 -240 6700 -240 {lab=N4}
N 5740 -400 5740 -350 {lab=VCTL}
N 5740 -290 5740 -240 {lab=N4}
N 5780 -240 5780 0 {lab=N4}
N 5780 0 5840 0 {lab=N4}
N 5880 -30 5880 -50 {lab=VSS}
N 5880 -50 6020 -50 {lab=VSS}
N 6020 -50 6020 0 {lab=VSS}
N 5880 0 6020 0 {lab=VSS}
N 6020 0 6020 50 {lab=VSS}
N 5880 30 5880 50 {lab=VSS}
N 5880 50 6020 50 {lab=VSS}
N 6020 50 6020 440 {lab=VSS}
N 6060 -240 6060 0 {lab=N4}
N 6060 0 6120 0 {lab=N4}
N 6160 -30 6160 -60 {lab=sl4}
N 6160 -60 6310 -60 {lab=sl4}
N 6310 -60 6310 60 {lab=sl4}
N 6160 30 6160 60 {lab=sl4}
N 6160 60 6310 60 {lab=sl4}
N 6160 60 6160 100 {lab=sl4}
N 6160 160 6160 440 {lab=VSS}
N 6310 60 6310 200 {lab=sl4}
N 6310 260 6310 300 {lab=VSL}
N 6160 0 6350 0 {lab=VSS}
N 6350 0 6350 440 {lab=VSS}
N 6380 -240 6380 0 {lab=N4}
N 6700 -240 6700 0 {lab=N4}
N 6380 0 6440 0 {lab=N4}
N 6700 0 6760 0 {lab=N4}
N 6480 -30 6480 -60 {lab=sm4}
N 6800 -30 6800 -60 {lab=sh4}
N 6480 -60 6630 -60 {lab=sm4}
N 6800 -60 6950 -60 {lab=sh4}
N 6630 -60 6630 60 {lab=sm4}
N 6950 -60 6950 60 {lab=sh4}
N 6480 30 6480 60 {lab=sm4}
N 6800 30 6800 60 {lab=sh4}
N 6480 60 6630 60 {lab=sm4}
N 6800 60 6950 60 {lab=sh4}
N 6480 60 6480 100 {lab=sm4}
N 6800 60 6800 100 {lab=sh4}
N 6480 160 6480 440 {lab=VSS}
N 6800 160 6800 440 {lab=VSS}
N 6630 60 6630 200 {lab=sm4}
N 6950 60 6950 200 {lab=sh4}
N 6630 260 6630 360 {lab=VSM}
N 6950 260 6950 400 {lab=VSH}
N 6480 0 6670 0 {lab=VSS}
N 6800 0 6990 0 {lab=VSS}
N 6670 0 6670 440 {lab=VSS}
N 6990 0 6990 440 {lab=VSS}
T {20 fingers, S/D on VSS} 5795 -150 0 0 0.25 0.25 {}
T {20 fingers, S/D on VSL} 6075 -150 0 0 0.25 0.25 {}
T {20 fingers, S/D on VSM} 6395 -150 0 0 0.25 0.25 {}
T {20 fingers, S/D on VSH} 6715 -150 0 0 0.25 0.25 {}
T {N4: 273.7 fF at mid-range, 80 fingers} 5680 470 0 0 0.3 0.3 {}
T {CBL4 2 x 12.00 um, CBM4 2 x 12.00 um, CBH4 2 x 12.00 um wide, 26.1 um high} 5680 510 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 7160 -320 0 0 {name=RB5 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7280 0 0 0 {name=MA5[20:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7560 0 0 0 {name=ML5[21:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7580 130 0 0 {name=CBL5[1:0] model=cap_cmim w=13.50e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7730 230 2 0 {name=RSL5 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 7660 -60 0 0 {name=l_sl5 lab=sl5}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7880 0 0 0 {name=MM5[21:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8200 0 0 0 {name=MH5[21:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7900 130 0 0 {name=CBM5[1:0] model=cap_cmim w=13.50e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8220 130 0 0 {name=CBH5[1:0] model=cap_cmim w=13.50e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8050 230 2 0 {name=RSM5 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {sg13g2_pr/rppd.sym} 8370 230 2 0 {name=RSH5 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 7980 -60 0 0 {name=l_sm5 lab=sm5}
C {lab_wire.sym} 8300 -60 0 0 {name=l_sh5 lab=sh5}
N 7100 -240 7160 -240 {lab=N5}
N 7160 -240 7200 -240 {lab=N5}
N 7200 -240 7480 -240 {lab=N5}
N 7480 -240 7800 -240 {lab=N5}
N 7800 -240 8120 -240 {lab=N5}
N 7160 -400 7160 -350 {lab=VCTL}
N 7160 -290 7160 -240 {lab=N5}
N 7200 -240 7200 0 {lab=N5}
N 7200 0 7260 0 {lab=N5}
N 7300 -30 7300 -50 {lab=VSS}
N 7300 -50 7440 -50 {lab=VSS}
N 7440 -50 7440 0 {lab=VSS}
N 7300 0 7440 0 {lab=VSS}
N 7440 0 7440 50 {lab=VSS}
N 7300 30 7300 50 {lab=VSS}
N 7300 50 7440 50 {lab=VSS}
N 7440 50 7440 440 {lab=VSS}
N 7480 -240 7480 0 {lab=N5}
N 7480 0 7540 0 {lab=N5}
N 7580 -30 7580 -60 {lab=sl5}
N 7580 -60 7730 -60 {lab=sl5}
N 7730 -60 7730 60 {lab=sl5}
N 7580 30 7580 60 {lab=sl5}
N 7580 60 7730 60 {lab=sl5}
N 7580 60 7580 100 {lab=sl5}
N 7580 160 7580 440 {lab=VSS}
N 7730 60 7730 200 {lab=sl5}
N 7730 260 7730 300 {lab=VSL}
N 7580 0 7770 0 {lab=VSS}
N 7770 0 7770 440 {lab=VSS}
N 7800 -240 7800 0 {lab=N5}
N 8120 -240 8120 0 {lab=N5}
N 7800 0 7860 0 {lab=N5}
N 8120 0 8180 0 {lab=N5}
N 7900 -30 7900 -60 {lab=sm5}
N 8220 -30 8220 -60 {lab=sh5}
N 7900 -60 8050 -60 {lab=sm5}
N 8220 -60 8370 -60 {lab=sh5}
N 8050 -60 8050 60 {lab=sm5}
N 8370 -60 8370 60 {lab=sh5}
N 7900 30 7900 60 {lab=sm5}
N 8220 30 8220 60 {lab=sh5}
N 7900 60 8050 60 {lab=sm5}
N 8220 60 8370 60 {lab=sh5}
N 7900 60 7900 100 {lab=sm5}
N 8220 60 8220 100 {lab=sh5}
N 7900 160 7900 440 {lab=VSS}
N 8220 160 8220 440 {lab=VSS}
N 8050 60 8050 200 {lab=sm5}
N 8370 60 8370 200 {lab=sh5}
N 8050 260 8050 360 {lab=VSM}
N 8370 260 8370 400 {lab=VSH}
N 7900 0 8090 0 {lab=VSS}
N 8220 0 8410 0 {lab=VSS}
N 8090 0 8090 440 {lab=VSS}
N 8410 0 8410 440 {lab=VSS}
T {21 fingers, S/D on VSS} 7215 -150 0 0 0.25 0.25 {}
T {22 fingers, S/D on VSL} 7495 -150 0 0 0.25 0.25 {}
T {22 fingers, S/D on VSM} 7815 -150 0 0 0.25 0.25 {}
T {22 fingers, S/D on VSH} 8135 -150 0 0 0.25 0.25 {}
T {N5: 300.6 fF at mid-range, 87 fingers} 7100 470 0 0 0.3 0.3 {}
T {CBL5 2 x 13.50 um, CBM5 2 x 13.50 um, CBH5 2 x 13.50 um wide, 26.1 um high} 7100 510 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 8580 -320 0 0 {name=RB6 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8700 0 0 0 {name=MA6[20:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 8980 0 0 0 {name=ML6[21:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 9000 130 0 0 {name=CBL6[1:0] model=cap_cmim w=13.50e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 9150 230 2 0 {name=RSL6 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 9080 -60 0 0 {name=l_sl6 lab=sl6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 9300 0 0 0 {name=MM6[21:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 9620 0 0 0 {name=MH6[21:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 9320 130 0 0 {name=CBM6[1:0] model=cap_cmim w=13.50e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 9640 130 0 0 {name=CBH6[1:0] model=cap_cmim w=13.50e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 9470 230 2 0 {name=RSM6 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {sg13g2_pr/rppd.sym} 9790 230 2 0 {name=RSH6 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 9400 -60 0 0 {name=l_sm6 lab=sm6}
C {lab_wire.sym} 9720 -60 0 0 {name=l_sh6 lab=sh6}
N 8520 -240 8580 -240 {lab=N6}
N 8580 -240 8620 -240 {lab=N6}
N 8620 -240 8900 -240 {lab=N6}
N 8900 -240 9220 -240 {lab=N6}
N 9220 -240 9540 -240 {lab=N6}
N 8580 -400 8580 -350 {lab=VCTL}
N 8580 -290 8580 -240 {lab=N6}
N 8620 -240 8620 0 {lab=N6}
N 8620 0 8680 0 {lab=N6}
N 8720 -30 8720 -50 {lab=VSS}
N 8720 -50 8860 -50 {lab=VSS}
N 8860 -50 8860 0 {lab=VSS}
N 8720 0 8860 0 {lab=VSS}
N 8860 0 8860 50 {lab=VSS}
N 8720 30 8720 50 {lab=VSS}
N 8720 50 8860 50 {lab=VSS}
N 8860 50 8860 440 {lab=VSS}
N 8900 -240 8900 0 {lab=N6}
N 8900 0 8960 0 {lab=N6}
N 9000 -30 9000 -60 {lab=sl6}
N 9000 -60 9150 -60 {lab=sl6}
N 9150 -60 9150 60 {lab=sl6}
N 9000 30 9000 60 {lab=sl6}
N 9000 60 9150 60 {lab=sl6}
N 9000 60 9000 100 {lab=sl6}
N 9000 160 9000 440 {lab=VSS}
N 9150 60 9150 200 {lab=sl6}
N 9150 260 9150 300 {lab=VSL}
N 9000 0 9190 0 {lab=VSS}
N 9190 0 9190 440 {lab=VSS}
N 9220 -240 9220 0 {lab=N6}
N 9540 -240 9540 0 {lab=N6}
N 9220 0 9280 0 {lab=N6}
N 9540 0 9600 0 {lab=N6}
N 9320 -30 9320 -60 {lab=sm6}
N 9640 -30 9640 -60 {lab=sh6}
N 9320 -60 9470 -60 {lab=sm6}
N 9640 -60 9790 -60 {lab=sh6}
N 9470 -60 9470 60 {lab=sm6}
N 9790 -60 9790 60 {lab=sh6}
N 9320 30 9320 60 {lab=sm6}
N 9640 30 9640 60 {lab=sh6}
N 9320 60 9470 60 {lab=sm6}
N 9640 60 9790 60 {lab=sh6}
N 9320 60 9320 100 {lab=sm6}
N 9640 60 9640 100 {lab=sh6}
N 9320 160 9320 440 {lab=VSS}
N 9640 160 9640 440 {lab=VSS}
N 9470 60 9470 200 {lab=sm6}
N 9790 60 9790 200 {lab=sh6}
N 9470 260 9470 360 {lab=VSM}
N 9790 260 9790 400 {lab=VSH}
N 9320 0 9510 0 {lab=VSS}
N 9640 0 9830 0 {lab=VSS}
N 9510 0 9510 440 {lab=VSS}
N 9830 0 9830 440 {lab=VSS}
T {21 fingers, S/D on VSS} 8635 -150 0 0 0.25 0.25 {}
T {22 fingers, S/D on VSL} 8915 -150 0 0 0.25 0.25 {}
T {22 fingers, S/D on VSM} 9235 -150 0 0 0.25 0.25 {}
T {22 fingers, S/D on VSH} 9555 -150 0 0 0.25 0.25 {}
T {N6: 300.6 fF at mid-range, 87 fingers} 8520 470 0 0 0.3 0.3 {}
T {CBL6 2 x 13.50 um, CBM6 2 x 13.50 um, CBH6 2 x 13.50 um wide, 26.1 um high} 8520 510 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 10000 -320 0 0 {name=RB7 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 10120 0 0 0 {name=MA7[19:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 10400 0 0 0 {name=ML7[19:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 10420 130 0 0 {name=CBL7[1:0] model=cap_cmim w=12.00e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 10570 230 2 0 {name=RSL7 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 10500 -60 0 0 {name=l_sl7 lab=sl7}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 10720 0 0 0 {name=MM7[19:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 11040 0 0 0 {name=MH7[19:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 10740 130 0 0 {name=CBM7[1:0] model=cap_cmim w=12.00e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 11060 130 0 0 {name=CBH7[1:0] model=cap_cmim w=12.00e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 10890 230 2 0 {name=RSM7 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {sg13g2_pr/rppd.sym} 11210 230 2 0 {name=RSH7 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 10820 -60 0 0 {name=l_sm7 lab=sm7}
C {lab_wire.sym} 11140 -60 0 0 {name=l_sh7 lab=sh7}
N 9940 -240 10000 -240 {lab=N7}
N 10000 -240 10040 -240 {lab=N7}
N 10040 -240 10320 -240 {lab=N7}
N 10320 -240 10640 -240 {lab=N7}
N 10640 -240 10960 -240 {lab=N7}
N 10000 -400 10000 -350 {lab=VCTL}
N 10000 -290 10000 -240 {lab=N7}
N 10040 -240 10040 0 {lab=N7}
N 10040 0 10100 0 {lab=N7}
N 10140 -30 10140 -50 {lab=VSS}
N 10140 -50 10280 -50 {lab=VSS}
N 10280 -50 10280 0 {lab=VSS}
N 10140 0 10280 0 {lab=VSS}
N 10280 0 10280 50 {lab=VSS}
N 10140 30 10140 50 {lab=VSS}
N 10140 50 10280 50 {lab=VSS}
N 10280 50 10280 440 {lab=VSS}
N 10320 -240 10320 0 {lab=N7}
N 10320 0 10380 0 {lab=N7}
N 10420 -30 10420 -60 {lab=sl7}
N 10420 -60 10570 -60 {lab=sl7}
N 10570 -60 10570 60 {lab=sl7}
N 10420 30 10420 60 {lab=sl7}
N 10420 60 10570 60 {lab=sl7}
N 10420 60 10420 100 {lab=sl7}
N 10420 160 10420 440 {lab=VSS}
N 10570 60 10570 200 {lab=sl7}
N 10570 260 10570 300 {lab=VSL}
N 10420 0 10610 0 {lab=VSS}
N 10610 0 10610 440 {lab=VSS}
N 10640 -240 10640 0 {lab=N7}
N 10960 -240 10960 0 {lab=N7}
N 10640 0 10700 0 {lab=N7}
N 10960 0 11020 0 {lab=N7}
N 10740 -30 10740 -60 {lab=sm7}
N 11060 -30 11060 -60 {lab=sh7}
N 10740 -60 10890 -60 {lab=sm7}
N 11060 -60 11210 -60 {lab=sh7}
N 10890 -60 10890 60 {lab=sm7}
N 11210 -60 11210 60 {lab=sh7}
N 10740 30 10740 60 {lab=sm7}
N 11060 30 11060 60 {lab=sh7}
N 10740 60 10890 60 {lab=sm7}
N 11060 60 11210 60 {lab=sh7}
N 10740 60 10740 100 {lab=sm7}
N 11060 60 11060 100 {lab=sh7}
N 10740 160 10740 440 {lab=VSS}
N 11060 160 11060 440 {lab=VSS}
N 10890 60 10890 200 {lab=sm7}
N 11210 60 11210 200 {lab=sh7}
N 10890 260 10890 360 {lab=VSM}
N 11210 260 11210 400 {lab=VSH}
N 10740 0 10930 0 {lab=VSS}
N 11060 0 11250 0 {lab=VSS}
N 10930 0 10930 440 {lab=VSS}
N 11250 0 11250 440 {lab=VSS}
T {20 fingers, S/D on VSS} 10055 -150 0 0 0.25 0.25 {}
T {20 fingers, S/D on VSL} 10335 -150 0 0 0.25 0.25 {}
T {20 fingers, S/D on VSM} 10655 -150 0 0 0.25 0.25 {}
T {20 fingers, S/D on VSH} 10975 -150 0 0 0.25 0.25 {}
T {N7: 273.7 fF at mid-range, 80 fingers} 9940 470 0 0 0.3 0.3 {}
T {CBL7 2 x 12.00 um, CBM7 2 x 12.00 um, CBH7 2 x 12.00 um wide, 26.1 um high} 9940 510 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 11420 -320 0 0 {name=RB8 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 11540 0 0 0 {name=MA8[15:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 11820 0 0 0 {name=ML8[15:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 11840 130 0 0 {name=CBL8[1:0] model=cap_cmim w=9.71e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 11990 230 2 0 {name=RSL8 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 11920 -60 0 0 {name=l_sl8 lab=sl8}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 12140 0 0 0 {name=MM8[15:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 12460 0 0 0 {name=MH8[16:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 12160 130 0 0 {name=CBM8[1:0] model=cap_cmim w=9.71e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 12480 130 0 0 {name=CBH8[1:0] model=cap_cmim w=10.18e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 12310 230 2 0 {name=RSM8 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {sg13g2_pr/rppd.sym} 12630 230 2 0 {name=RSH8 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 12240 -60 0 0 {name=l_sm8 lab=sm8}
C {lab_wire.sym} 12560 -60 0 0 {name=l_sh8 lab=sh8}
N 11360 -240 11420 -240 {lab=N8}
N 11420 -240 11460 -240 {lab=N8}
N 11460 -240 11740 -240 {lab=N8}
N 11740 -240 12060 -240 {lab=N8}
N 12060 -240 12380 -240 {lab=N8}
N 11420 -400 11420 -350 {lab=VCTL}
N 11420 -290 11420 -240 {lab=N8}
N 11460 -240 11460 0 {lab=N8}
N 11460 0 11520 0 {lab=N8}
N 11560 -30 11560 -50 {lab=VSS}
N 11560 -50 11700 -50 {lab=VSS}
N 11700 -50 11700 0 {lab=VSS}
N 11560 0 11700 0 {lab=VSS}
N 11700 0 11700 50 {lab=VSS}
N 11560 30 11560 50 {lab=VSS}
N 11560 50 11700 50 {lab=VSS}
N 11700 50 11700 440 {lab=VSS}
N 11740 -240 11740 0 {lab=N8}
N 11740 0 11800 0 {lab=N8}
N 11840 -30 11840 -60 {lab=sl8}
N 11840 -60 11990 -60 {lab=sl8}
N 11990 -60 11990 60 {lab=sl8}
N 11840 30 11840 60 {lab=sl8}
N 11840 60 11990 60 {lab=sl8}
N 11840 60 11840 100 {lab=sl8}
N 11840 160 11840 440 {lab=VSS}
N 11990 60 11990 200 {lab=sl8}
N 11990 260 11990 300 {lab=VSL}
N 11840 0 12030 0 {lab=VSS}
N 12030 0 12030 440 {lab=VSS}
N 12060 -240 12060 0 {lab=N8}
N 12380 -240 12380 0 {lab=N8}
N 12060 0 12120 0 {lab=N8}
N 12380 0 12440 0 {lab=N8}
N 12160 -30 12160 -60 {lab=sm8}
N 12480 -30 12480 -60 {lab=sh8}
N 12160 -60 12310 -60 {lab=sm8}
N 12480 -60 12630 -60 {lab=sh8}
N 12310 -60 12310 60 {lab=sm8}
N 12630 -60 12630 60 {lab=sh8}
N 12160 30 12160 60 {lab=sm8}
N 12480 30 12480 60 {lab=sh8}
N 12160 60 12310 60 {lab=sm8}
N 12480 60 12630 60 {lab=sh8}
N 12160 60 12160 100 {lab=sm8}
N 12480 60 12480 100 {lab=sh8}
N 12160 160 12160 440 {lab=VSS}
N 12480 160 12480 440 {lab=VSS}
N 12310 60 12310 200 {lab=sm8}
N 12630 60 12630 200 {lab=sh8}
N 12310 260 12310 360 {lab=VSM}
N 12630 260 12630 400 {lab=VSH}
N 12160 0 12350 0 {lab=VSS}
N 12480 0 12670 0 {lab=VSS}
N 12350 0 12350 440 {lab=VSS}
N 12670 0 12670 440 {lab=VSS}
T {16 fingers, S/D on VSS} 11475 -150 0 0 0.25 0.25 {}
T {16 fingers, S/D on VSL} 11755 -150 0 0 0.25 0.25 {}
T {16 fingers, S/D on VSM} 12075 -150 0 0 0.25 0.25 {}
T {17 fingers, S/D on VSH} 12395 -150 0 0 0.25 0.25 {}
T {N8: 224.7 fF at mid-range, 65 fingers} 11360 470 0 0 0.3 0.3 {}
T {CBL8 2 x 9.71 um, CBM8 2 x 9.71 um, CBH8 2 x 10.18 um wide, 26.1 um high} 11360 510 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 12840 -320 0 0 {name=RB9 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 12960 0 0 0 {name=MA9[12:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 13240 0 0 0 {name=ML9[12:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 13260 130 0 0 {name=CBL9[1:0] model=cap_cmim w=8.13e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 13410 230 2 0 {name=RSL9 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 13340 -60 0 0 {name=l_sl9 lab=sl9}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 13560 0 0 0 {name=MM9[13:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 13880 0 0 0 {name=MH9[13:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 13580 130 0 0 {name=CBM9[1:0] model=cap_cmim w=8.52e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 13900 130 0 0 {name=CBH9[1:0] model=cap_cmim w=8.52e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 13730 230 2 0 {name=RSM9 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {sg13g2_pr/rppd.sym} 14050 230 2 0 {name=RSH9 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 13660 -60 0 0 {name=l_sm9 lab=sm9}
C {lab_wire.sym} 13980 -60 0 0 {name=l_sh9 lab=sh9}
N 12780 -240 12840 -240 {lab=N9}
N 12840 -240 12880 -240 {lab=N9}
N 12880 -240 13160 -240 {lab=N9}
N 13160 -240 13480 -240 {lab=N9}
N 13480 -240 13800 -240 {lab=N9}
N 12840 -400 12840 -350 {lab=VCTL}
N 12840 -290 12840 -240 {lab=N9}
N 12880 -240 12880 0 {lab=N9}
N 12880 0 12940 0 {lab=N9}
N 12980 -30 12980 -50 {lab=VSS}
N 12980 -50 13120 -50 {lab=VSS}
N 13120 -50 13120 0 {lab=VSS}
N 12980 0 13120 0 {lab=VSS}
N 13120 0 13120 50 {lab=VSS}
N 12980 30 12980 50 {lab=VSS}
N 12980 50 13120 50 {lab=VSS}
N 13120 50 13120 440 {lab=VSS}
N 13160 -240 13160 0 {lab=N9}
N 13160 0 13220 0 {lab=N9}
N 13260 -30 13260 -60 {lab=sl9}
N 13260 -60 13410 -60 {lab=sl9}
N 13410 -60 13410 60 {lab=sl9}
N 13260 30 13260 60 {lab=sl9}
N 13260 60 13410 60 {lab=sl9}
N 13260 60 13260 100 {lab=sl9}
N 13260 160 13260 440 {lab=VSS}
N 13410 60 13410 200 {lab=sl9}
N 13410 260 13410 300 {lab=VSL}
N 13260 0 13450 0 {lab=VSS}
N 13450 0 13450 440 {lab=VSS}
N 13480 -240 13480 0 {lab=N9}
N 13800 -240 13800 0 {lab=N9}
N 13480 0 13540 0 {lab=N9}
N 13800 0 13860 0 {lab=N9}
N 13580 -30 13580 -60 {lab=sm9}
N 13900 -30 13900 -60 {lab=sh9}
N 13580 -60 13730 -60 {lab=sm9}
N 13900 -60 14050 -60 {lab=sh9}
N 13730 -60 13730 60 {lab=sm9}
N 14050 -60 14050 60 {lab=sh9}
N 13580 30 13580 60 {lab=sm9}
N 13900 30 13900 60 {lab=sh9}
N 13580 60 13730 60 {lab=sm9}
N 13900 60 14050 60 {lab=sh9}
N 13580 60 13580 100 {lab=sm9}
N 13900 60 13900 100 {lab=sh9}
N 13580 160 13580 440 {lab=VSS}
N 13900 160 13900 440 {lab=VSS}
N 13730 60 13730 200 {lab=sm9}
N 14050 60 14050 200 {lab=sh9}
N 13730 260 13730 360 {lab=VSM}
N 14050 260 14050 400 {lab=VSH}
N 13580 0 13770 0 {lab=VSS}
N 13900 0 14090 0 {lab=VSS}
N 13770 0 13770 440 {lab=VSS}
N 14090 0 14090 440 {lab=VSS}
T {13 fingers, S/D on VSS} 12895 -150 0 0 0.25 0.25 {}
T {13 fingers, S/D on VSL} 13175 -150 0 0 0.25 0.25 {}
T {14 fingers, S/D on VSM} 13495 -150 0 0 0.25 0.25 {}
T {14 fingers, S/D on VSH} 13815 -150 0 0 0.25 0.25 {}
T {N9: 184.5 fF at mid-range, 54 fingers} 12780 470 0 0 0.3 0.3 {}
T {CBL9 2 x 8.13 um, CBM9 2 x 8.52 um, CBH9 2 x 8.52 um wide, 26.1 um high} 12780 510 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 14260 -320 0 0 {name=RB10 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 14380 0 0 0 {name=MA10[10:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 14660 0 0 0 {name=ML10[10:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 14680 130 0 0 {name=CBL10[1:0] model=cap_cmim w=6.63e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 14830 230 2 0 {name=RSL10 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 14760 -60 0 0 {name=l_sl10 lab=sl10}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 14980 0 0 0 {name=MM10[10:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 15300 0 0 0 {name=MH10[10:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 15000 130 0 0 {name=CBM10[1:0] model=cap_cmim w=6.63e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 15320 130 0 0 {name=CBH10[1:0] model=cap_cmim w=6.63e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 15150 230 2 0 {name=RSM10 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {sg13g2_pr/rppd.sym} 15470 230 2 0 {name=RSH10 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 15080 -60 0 0 {name=l_sm10 lab=sm10}
C {lab_wire.sym} 15400 -60 0 0 {name=l_sh10 lab=sh10}
N 14200 -240 14260 -240 {lab=N10}
N 14260 -240 14300 -240 {lab=N10}
N 14300 -240 14580 -240 {lab=N10}
N 14580 -240 14900 -240 {lab=N10}
N 14900 -240 15220 -240 {lab=N10}
N 14260 -400 14260 -350 {lab=VCTL}
N 14260 -290 14260 -240 {lab=N10}
N 14300 -240 14300 0 {lab=N10}
N 14300 0 14360 0 {lab=N10}
N 14400 -30 14400 -50 {lab=VSS}
N 14400 -50 14540 -50 {lab=VSS}
N 14540 -50 14540 0 {lab=VSS}
N 14400 0 14540 0 {lab=VSS}
N 14540 0 14540 50 {lab=VSS}
N 14400 30 14400 50 {lab=VSS}
N 14400 50 14540 50 {lab=VSS}
N 14540 50 14540 440 {lab=VSS}
N 14580 -240 14580 0 {lab=N10}
N 14580 0 14640 0 {lab=N10}
N 14680 -30 14680 -60 {lab=sl10}
N 14680 -60 14830 -60 {lab=sl10}
N 14830 -60 14830 60 {lab=sl10}
N 14680 30 14680 60 {lab=sl10}
N 14680 60 14830 60 {lab=sl10}
N 14680 60 14680 100 {lab=sl10}
N 14680 160 14680 440 {lab=VSS}
N 14830 60 14830 200 {lab=sl10}
N 14830 260 14830 300 {lab=VSL}
N 14680 0 14870 0 {lab=VSS}
N 14870 0 14870 440 {lab=VSS}
N 14900 -240 14900 0 {lab=N10}
N 15220 -240 15220 0 {lab=N10}
N 14900 0 14960 0 {lab=N10}
N 15220 0 15280 0 {lab=N10}
N 15000 -30 15000 -60 {lab=sm10}
N 15320 -30 15320 -60 {lab=sh10}
N 15000 -60 15150 -60 {lab=sm10}
N 15320 -60 15470 -60 {lab=sh10}
N 15150 -60 15150 60 {lab=sm10}
N 15470 -60 15470 60 {lab=sh10}
N 15000 30 15000 60 {lab=sm10}
N 15320 30 15320 60 {lab=sh10}
N 15000 60 15150 60 {lab=sm10}
N 15320 60 15470 60 {lab=sh10}
N 15000 60 15000 100 {lab=sm10}
N 15320 60 15320 100 {lab=sh10}
N 15000 160 15000 440 {lab=VSS}
N 15320 160 15320 440 {lab=VSS}
N 15150 60 15150 200 {lab=sm10}
N 15470 60 15470 200 {lab=sh10}
N 15150 260 15150 360 {lab=VSM}
N 15470 260 15470 400 {lab=VSH}
N 15000 0 15190 0 {lab=VSS}
N 15320 0 15510 0 {lab=VSS}
N 15190 0 15190 440 {lab=VSS}
N 15510 0 15510 440 {lab=VSS}
T {11 fingers, S/D on VSS} 14315 -150 0 0 0.25 0.25 {}
T {11 fingers, S/D on VSL} 14595 -150 0 0 0.25 0.25 {}
T {11 fingers, S/D on VSM} 14915 -150 0 0 0.25 0.25 {}
T {11 fingers, S/D on VSH} 15235 -150 0 0 0.25 0.25 {}
T {N10: 151.5 fF at mid-range, 44 fingers} 14200 470 0 0 0.3 0.3 {}
T {CBL10 2 x 6.63 um, CBM10 2 x 6.63 um, CBH10 2 x 6.63 um wide, 26.1 um high} 14200 510 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 15680 -320 0 0 {name=RB11 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=24k}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 15800 0 0 0 {name=MA11[4:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 16080 0 0 0 {name=ML11[4:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 16100 130 0 0 {name=CBL11[1:0] model=cap_cmim w=3.00e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 16250 230 2 0 {name=RSL11 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 16180 -60 0 0 {name=l_sl11 lab=sl11}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 16400 0 0 0 {name=MM11[4:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 16720 0 0 0 {name=MH11[4:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 16420 130 0 0 {name=CBM11[1:0] model=cap_cmim w=3.00e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 16740 130 0 0 {name=CBH11[1:0] model=cap_cmim w=3.00e-6 l=26.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 16570 230 2 0 {name=RSM11 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {sg13g2_pr/rppd.sym} 16890 230 2 0 {name=RSH11 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=5k}
C {lab_wire.sym} 16500 -60 0 0 {name=l_sm11 lab=sm11}
C {lab_wire.sym} 16820 -60 0 0 {name=l_sh11 lab=sh11}
N 15620 -240 15680 -240 {lab=N11}
N 15680 -240 15720 -240 {lab=N11}
N 15720 -240 16000 -240 {lab=N11}
N 16000 -240 16320 -240 {lab=N11}
N 16320 -240 16640 -240 {lab=N11}
N 15680 -400 15680 -350 {lab=VCTL}
N 15680 -290 15680 -240 {lab=N11}
N 15720 -240 15720 0 {lab=N11}
N 15720 0 15780 0 {lab=N11}
N 15820 -30 15820 -50 {lab=VSS}
N 15820 -50 15960 -50 {lab=VSS}
N 15960 -50 15960 0 {lab=VSS}
N 15820 0 15960 0 {lab=VSS}
N 15960 0 15960 50 {lab=VSS}
N 15820 30 15820 50 {lab=VSS}
N 15820 50 15960 50 {lab=VSS}
N 15960 50 15960 440 {lab=VSS}
N 16000 -240 16000 0 {lab=N11}
N 16000 0 16060 0 {lab=N11}
N 16100 -30 16100 -60 {lab=sl11}
N 16100 -60 16250 -60 {lab=sl11}
N 16250 -60 16250 60 {lab=sl11}
N 16100 30 16100 60 {lab=sl11}
N 16100 60 16250 60 {lab=sl11}
N 16100 60 16100 100 {lab=sl11}
N 16100 160 16100 440 {lab=VSS}
N 16250 60 16250 200 {lab=sl11}
N 16250 260 16250 300 {lab=VSL}
N 16100 0 16290 0 {lab=VSS}
N 16290 0 16290 440 {lab=VSS}
N 16320 -240 16320 0 {lab=N11}
N 16640 -240 16640 0 {lab=N11}
N 16320 0 16380 0 {lab=N11}
N 16640 0 16700 0 {lab=N11}
N 16420 -30 16420 -60 {lab=sm11}
N 16740 -30 16740 -60 {lab=sh11}
N 16420 -60 16570 -60 {lab=sm11}
N 16740 -60 16890 -60 {lab=sh11}
N 16570 -60 16570 60 {lab=sm11}
N 16890 -60 16890 60 {lab=sh11}
N 16420 30 16420 60 {lab=sm11}
N 16740 30 16740 60 {lab=sh11}
N 16420 60 16570 60 {lab=sm11}
N 16740 60 16890 60 {lab=sh11}
N 16420 60 16420 100 {lab=sm11}
N 16740 60 16740 100 {lab=sh11}
N 16420 160 16420 440 {lab=VSS}
N 16740 160 16740 440 {lab=VSS}
N 16570 60 16570 200 {lab=sm11}
N 16890 60 16890 200 {lab=sh11}
N 16570 260 16570 360 {lab=VSM}
N 16890 260 16890 400 {lab=VSH}
N 16420 0 16610 0 {lab=VSS}
N 16740 0 16930 0 {lab=VSS}
N 16610 0 16610 440 {lab=VSS}
N 16930 0 16930 440 {lab=VSS}
T {5 fingers, S/D on VSS} 15735 -150 0 0 0.25 0.25 {}
T {5 fingers, S/D on VSL} 16015 -150 0 0 0.25 0.25 {}
T {5 fingers, S/D on VSM} 16335 -150 0 0 0.25 0.25 {}
T {5 fingers, S/D on VSH} 16655 -150 0 0 0.25 0.25 {}
T {N11: 68.3 fF at mid-range, 20 fingers} 15620 470 0 0 0.3 0.3 {}
T {CBL11 2 x 3.00 um, CBM11 2 x 3.00 um, CBH11 2 x 3.00 um wide, 26.1 um high} 15620 510 0 0 0.3 0.3 {}
