v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_N0 lab=N0}
C {iopin.sym} -400 40 0 0 {name=p_N1 lab=N1}
C {iopin.sym} -400 80 0 0 {name=p_N2 lab=N2}
C {iopin.sym} -400 120 0 0 {name=p_N3 lab=N3}
C {iopin.sym} -400 160 0 0 {name=p_N4 lab=N4}
C {iopin.sym} -400 200 0 0 {name=p_N5 lab=N5}
C {iopin.sym} -400 240 0 0 {name=p_N6 lab=N6}
C {iopin.sym} -400 280 0 0 {name=p_N7 lab=N7}
C {iopin.sym} -400 320 0 0 {name=p_N8 lab=N8}
C {iopin.sym} -400 360 0 0 {name=p_N9 lab=N9}
C {iopin.sym} -400 400 0 0 {name=p_N10 lab=N10}
C {iopin.sym} -400 440 0 0 {name=p_N11 lab=N11}
C {iopin.sym} -400 480 0 0 {name=p_VCTL lab=VCTL}
C {iopin.sym} -400 520 0 0 {name=p_VSH lab=VSH}
C {iopin.sym} -400 560 0 0 {name=p_VSM lab=VSM}
C {iopin.sym} -400 600 0 0 {name=p_VSS lab=VSS}
T {Unit finger l=0.19u w=2u ng=1 rfmode=1: best ratio against Q at 24 GHz among single fingers} -400 -200 0 0 0.25 0.25 {}
T {Each node: one third of the fingers with S/D on VSS, one third on VSM, one third on VSH, to spread C(V)} -400 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=MA0[5:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {17 fingers for 68 fF mid-range} 60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 150 0 0 {name=MB0[5:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=sm0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=sm0}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 300 0 0 {name=MC0[4:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=sh0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=sh0}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 450 0 0 {name=CBB0 model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 420 0 0 {name=l13 sig_type=std_logic lab=sm0}
C {devices/lab_pin.sym} 150 480 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {local S/D bypass, 8x the fingers' top C} 210 430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 450 0 0 {name=RSB0 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 420 0 0 {name=l15 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 300 480 0 0 {name=l16 sig_type=std_logic lab=sm0}
T {5 kohm keeps RF on the local bypass} 360 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 150 600 0 0 {name=CBC0 model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 570 0 0 {name=l17 sig_type=std_logic lab=sh0}
C {devices/lab_pin.sym} 150 630 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RSC0 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l19 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 300 630 0 0 {name=l20 sig_type=std_logic lab=sh0}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=RB0 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l21 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 450 30 0 0 {name=l22 sig_type=std_logic lab=N0}
T {R_b 24 kohm} 510 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 0 0 0 {name=MA1[12:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l26 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {37 fingers for 152 fF mid-range} 760 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 150 0 0 {name=MB1[11:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 0 {name=l29 sig_type=std_logic lab=sm1}
C {devices/lab_pin.sym} 680 150 0 0 {name=l30 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 180 0 0 {name=l31 sig_type=std_logic lab=sm1}
C {devices/lab_pin.sym} 720 150 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 300 0 0 {name=MC1[11:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l33 sig_type=std_logic lab=sh1}
C {devices/lab_pin.sym} 680 300 0 0 {name=l34 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 330 0 0 {name=l35 sig_type=std_logic lab=sh1}
C {devices/lab_pin.sym} 720 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 850 450 0 0 {name=CBB1 model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 420 0 0 {name=l37 sig_type=std_logic lab=sm1}
C {devices/lab_pin.sym} 850 480 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {local S/D bypass, 8x the fingers' top C} 910 430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 450 0 0 {name=RSB1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l39 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l40 sig_type=std_logic lab=sm1}
T {5 kohm keeps RF on the local bypass} 1060 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 850 600 0 0 {name=CBC1 model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 570 0 0 {name=l41 sig_type=std_logic lab=sh1}
C {devices/lab_pin.sym} 850 630 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RSC1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l43 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l44 sig_type=std_logic lab=sh1}
C {sg13g2_pr/rppd.sym} 1150 0 0 0 {name=RB1 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1150 -30 0 0 {name=l45 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 1150 30 0 0 {name=l46 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 0 0 0 {name=MA2[15:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l50 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {46 fingers for 185 fF mid-range} 1460 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 150 0 0 {name=MB2[14:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l53 sig_type=std_logic lab=sm2}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l54 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l55 sig_type=std_logic lab=sm2}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 300 0 0 {name=MC2[14:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l57 sig_type=std_logic lab=sh2}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l58 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l59 sig_type=std_logic lab=sh2}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1550 450 0 0 {name=CBB2 model=cap_cmim w=22.0e-6 l=22.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 420 0 0 {name=l61 sig_type=std_logic lab=sm2}
C {devices/lab_pin.sym} 1550 480 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {local S/D bypass, 8x the fingers' top C} 1610 430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 450 0 0 {name=RSB2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 420 0 0 {name=l63 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l64 sig_type=std_logic lab=sm2}
T {5 kohm keeps RF on the local bypass} 1760 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1550 600 0 0 {name=CBC2 model=cap_cmim w=22.0e-6 l=22.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 570 0 0 {name=l65 sig_type=std_logic lab=sh2}
C {devices/lab_pin.sym} 1550 630 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1700 600 0 0 {name=RSC2 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l67 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l68 sig_type=std_logic lab=sh2}
C {sg13g2_pr/rppd.sym} 1850 0 0 0 {name=RB2 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1850 -30 0 0 {name=l69 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 1850 30 0 0 {name=l70 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2100 0 0 0 {name=MA3[18:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l74 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {56 fingers for 225 fF mid-range} 2160 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2100 150 0 0 {name=MB3[18:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l77 sig_type=std_logic lab=sm3}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l78 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l79 sig_type=std_logic lab=sm3}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2100 300 0 0 {name=MC3[17:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l81 sig_type=std_logic lab=sh3}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l82 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l83 sig_type=std_logic lab=sh3}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2250 450 0 0 {name=CBB3 model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 420 0 0 {name=l85 sig_type=std_logic lab=sm3}
C {devices/lab_pin.sym} 2250 480 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {local S/D bypass, 8x the fingers' top C} 2310 430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 450 0 0 {name=RSB3 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 420 0 0 {name=l87 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 2400 480 0 0 {name=l88 sig_type=std_logic lab=sm3}
T {5 kohm keeps RF on the local bypass} 2460 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2250 600 0 0 {name=CBC3 model=cap_cmim w=24.0e-6 l=24.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 570 0 0 {name=l89 sig_type=std_logic lab=sh3}
C {devices/lab_pin.sym} 2250 630 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RSC3 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l91 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l92 sig_type=std_logic lab=sh3}
C {sg13g2_pr/rppd.sym} 2550 0 0 0 {name=RB3 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2550 -30 0 0 {name=l93 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 2550 30 0 0 {name=l94 sig_type=std_logic lab=N3}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2800 0 0 0 {name=MA4[22:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l98 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {68 fingers for 274 fF mid-range} 2860 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2800 150 0 0 {name=MB4[22:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 120 0 0 {name=l101 sig_type=std_logic lab=sm4}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l102 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 2820 180 0 0 {name=l103 sig_type=std_logic lab=sm4}
C {devices/lab_pin.sym} 2820 150 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2800 300 0 0 {name=MC4[21:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l105 sig_type=std_logic lab=sh4}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l106 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l107 sig_type=std_logic lab=sh4}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2950 450 0 0 {name=CBB4 model=cap_cmim w=27.0e-6 l=27.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2950 420 0 0 {name=l109 sig_type=std_logic lab=sm4}
C {devices/lab_pin.sym} 2950 480 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {local S/D bypass, 8x the fingers' top C} 3010 430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3100 450 0 0 {name=RSB4 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3100 420 0 0 {name=l111 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 3100 480 0 0 {name=l112 sig_type=std_logic lab=sm4}
T {5 kohm keeps RF on the local bypass} 3160 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2950 600 0 0 {name=CBC4 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2950 570 0 0 {name=l113 sig_type=std_logic lab=sh4}
C {devices/lab_pin.sym} 2950 630 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3100 600 0 0 {name=RSC4 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3100 570 0 0 {name=l115 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 3100 630 0 0 {name=l116 sig_type=std_logic lab=sh4}
C {sg13g2_pr/rppd.sym} 3250 0 0 0 {name=RB4 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3250 -30 0 0 {name=l117 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 3250 30 0 0 {name=l118 sig_type=std_logic lab=N4}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3500 0 0 0 {name=MA5[24:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l122 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {75 fingers for 301 fF mid-range} 3560 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3500 150 0 0 {name=MB5[24:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 120 0 0 {name=l125 sig_type=std_logic lab=sm5}
C {devices/lab_pin.sym} 3480 150 0 0 {name=l126 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 3520 180 0 0 {name=l127 sig_type=std_logic lab=sm5}
C {devices/lab_pin.sym} 3520 150 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3500 300 0 0 {name=MC5[24:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 270 0 0 {name=l129 sig_type=std_logic lab=sh5}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l130 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 3520 330 0 0 {name=l131 sig_type=std_logic lab=sh5}
C {devices/lab_pin.sym} 3520 300 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3650 450 0 0 {name=CBB5 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3650 420 0 0 {name=l133 sig_type=std_logic lab=sm5}
C {devices/lab_pin.sym} 3650 480 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {local S/D bypass, 8x the fingers' top C} 3710 430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3800 450 0 0 {name=RSB5 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3800 420 0 0 {name=l135 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 3800 480 0 0 {name=l136 sig_type=std_logic lab=sm5}
T {5 kohm keeps RF on the local bypass} 3860 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3650 600 0 0 {name=CBC5 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3650 570 0 0 {name=l137 sig_type=std_logic lab=sh5}
C {devices/lab_pin.sym} 3650 630 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3800 600 0 0 {name=RSC5 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3800 570 0 0 {name=l139 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 3800 630 0 0 {name=l140 sig_type=std_logic lab=sh5}
C {sg13g2_pr/rppd.sym} 3950 0 0 0 {name=RB5 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3950 -30 0 0 {name=l141 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 3950 30 0 0 {name=l142 sig_type=std_logic lab=N5}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4200 0 0 0 {name=MA6[24:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l146 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {75 fingers for 301 fF mid-range} 4260 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4200 150 0 0 {name=MB6[24:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 120 0 0 {name=l149 sig_type=std_logic lab=sm6}
C {devices/lab_pin.sym} 4180 150 0 0 {name=l150 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 4220 180 0 0 {name=l151 sig_type=std_logic lab=sm6}
C {devices/lab_pin.sym} 4220 150 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4200 300 0 0 {name=MC6[24:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 270 0 0 {name=l153 sig_type=std_logic lab=sh6}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l154 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 4220 330 0 0 {name=l155 sig_type=std_logic lab=sh6}
C {devices/lab_pin.sym} 4220 300 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4350 450 0 0 {name=CBB6 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4350 420 0 0 {name=l157 sig_type=std_logic lab=sm6}
C {devices/lab_pin.sym} 4350 480 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {local S/D bypass, 8x the fingers' top C} 4410 430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4500 450 0 0 {name=RSB6 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4500 420 0 0 {name=l159 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 4500 480 0 0 {name=l160 sig_type=std_logic lab=sm6}
T {5 kohm keeps RF on the local bypass} 4560 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4350 600 0 0 {name=CBC6 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4350 570 0 0 {name=l161 sig_type=std_logic lab=sh6}
C {devices/lab_pin.sym} 4350 630 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 4500 600 0 0 {name=RSC6 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4500 570 0 0 {name=l163 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 4500 630 0 0 {name=l164 sig_type=std_logic lab=sh6}
C {sg13g2_pr/rppd.sym} 4650 0 0 0 {name=RB6 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4650 -30 0 0 {name=l165 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 4650 30 0 0 {name=l166 sig_type=std_logic lab=N6}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4900 0 0 0 {name=MA7[22:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 -30 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l170 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 4920 30 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4920 0 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {68 fingers for 274 fF mid-range} 4960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4900 150 0 0 {name=MB7[22:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 120 0 0 {name=l173 sig_type=std_logic lab=sm7}
C {devices/lab_pin.sym} 4880 150 0 0 {name=l174 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 4920 180 0 0 {name=l175 sig_type=std_logic lab=sm7}
C {devices/lab_pin.sym} 4920 150 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4900 300 0 0 {name=MC7[21:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 270 0 0 {name=l177 sig_type=std_logic lab=sh7}
C {devices/lab_pin.sym} 4880 300 0 0 {name=l178 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 4920 330 0 0 {name=l179 sig_type=std_logic lab=sh7}
C {devices/lab_pin.sym} 4920 300 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5050 450 0 0 {name=CBB7 model=cap_cmim w=27.0e-6 l=27.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5050 420 0 0 {name=l181 sig_type=std_logic lab=sm7}
C {devices/lab_pin.sym} 5050 480 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {local S/D bypass, 8x the fingers' top C} 5110 430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5200 450 0 0 {name=RSB7 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5200 420 0 0 {name=l183 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 5200 480 0 0 {name=l184 sig_type=std_logic lab=sm7}
T {5 kohm keeps RF on the local bypass} 5260 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 5050 600 0 0 {name=CBC7 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5050 570 0 0 {name=l185 sig_type=std_logic lab=sh7}
C {devices/lab_pin.sym} 5050 630 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 5200 600 0 0 {name=RSC7 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5200 570 0 0 {name=l187 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 5200 630 0 0 {name=l188 sig_type=std_logic lab=sh7}
C {sg13g2_pr/rppd.sym} 5350 0 0 0 {name=RB7 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5350 -30 0 0 {name=l189 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 5350 30 0 0 {name=l190 sig_type=std_logic lab=N7}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5600 0 0 0 {name=MA8[18:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l194 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 5620 30 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5620 0 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {56 fingers for 225 fF mid-range} 5660 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5600 150 0 0 {name=MB8[18:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 120 0 0 {name=l197 sig_type=std_logic lab=sm8}
C {devices/lab_pin.sym} 5580 150 0 0 {name=l198 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 5620 180 0 0 {name=l199 sig_type=std_logic lab=sm8}
C {devices/lab_pin.sym} 5620 150 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 5600 300 0 0 {name=MC8[17:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 270 0 0 {name=l201 sig_type=std_logic lab=sh8}
C {devices/lab_pin.sym} 5580 300 0 0 {name=l202 sig_type=std_logic lab=N8}
C {devices/lab_pin.sym} 5620 330 0 0 {name=l203 sig_type=std_logic lab=sh8}
C {devices/lab_pin.sym} 5620 300 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5750 450 0 0 {name=CBB8 model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5750 420 0 0 {name=l205 sig_type=std_logic lab=sm8}
C {devices/lab_pin.sym} 5750 480 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {local S/D bypass, 8x the fingers' top C} 5810 430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5900 450 0 0 {name=RSB8 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5900 420 0 0 {name=l207 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 5900 480 0 0 {name=l208 sig_type=std_logic lab=sm8}
T {5 kohm keeps RF on the local bypass} 5960 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 5750 600 0 0 {name=CBC8 model=cap_cmim w=24.0e-6 l=24.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5750 570 0 0 {name=l209 sig_type=std_logic lab=sh8}
C {devices/lab_pin.sym} 5750 630 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 5900 600 0 0 {name=RSC8 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5900 570 0 0 {name=l211 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 5900 630 0 0 {name=l212 sig_type=std_logic lab=sh8}
C {sg13g2_pr/rppd.sym} 6050 0 0 0 {name=RB8 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6050 -30 0 0 {name=l213 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 6050 30 0 0 {name=l214 sig_type=std_logic lab=N8}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6300 0 0 0 {name=MA9[15:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 -30 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l218 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 6320 30 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6320 0 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {46 fingers for 185 fF mid-range} 6360 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6300 150 0 0 {name=MB9[14:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 120 0 0 {name=l221 sig_type=std_logic lab=sm9}
C {devices/lab_pin.sym} 6280 150 0 0 {name=l222 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 6320 180 0 0 {name=l223 sig_type=std_logic lab=sm9}
C {devices/lab_pin.sym} 6320 150 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 6300 300 0 0 {name=MC9[14:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 270 0 0 {name=l225 sig_type=std_logic lab=sh9}
C {devices/lab_pin.sym} 6280 300 0 0 {name=l226 sig_type=std_logic lab=N9}
C {devices/lab_pin.sym} 6320 330 0 0 {name=l227 sig_type=std_logic lab=sh9}
C {devices/lab_pin.sym} 6320 300 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6450 450 0 0 {name=CBB9 model=cap_cmim w=22.0e-6 l=22.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6450 420 0 0 {name=l229 sig_type=std_logic lab=sm9}
C {devices/lab_pin.sym} 6450 480 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {local S/D bypass, 8x the fingers' top C} 6510 430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 6600 450 0 0 {name=RSB9 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6600 420 0 0 {name=l231 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 6600 480 0 0 {name=l232 sig_type=std_logic lab=sm9}
T {5 kohm keeps RF on the local bypass} 6660 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 6450 600 0 0 {name=CBC9 model=cap_cmim w=22.0e-6 l=22.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6450 570 0 0 {name=l233 sig_type=std_logic lab=sh9}
C {devices/lab_pin.sym} 6450 630 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 6600 600 0 0 {name=RSC9 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6600 570 0 0 {name=l235 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 6600 630 0 0 {name=l236 sig_type=std_logic lab=sh9}
C {sg13g2_pr/rppd.sym} 6750 0 0 0 {name=RB9 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6750 -30 0 0 {name=l237 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 6750 30 0 0 {name=l238 sig_type=std_logic lab=N9}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7000 0 0 0 {name=MA10[12:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 -30 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6980 0 0 0 {name=l242 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 7020 30 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7020 0 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {37 fingers for 152 fF mid-range} 7060 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7000 150 0 0 {name=MB10[11:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 120 0 0 {name=l245 sig_type=std_logic lab=sm10}
C {devices/lab_pin.sym} 6980 150 0 0 {name=l246 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 7020 180 0 0 {name=l247 sig_type=std_logic lab=sm10}
C {devices/lab_pin.sym} 7020 150 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7000 300 0 0 {name=MC10[11:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 270 0 0 {name=l249 sig_type=std_logic lab=sh10}
C {devices/lab_pin.sym} 6980 300 0 0 {name=l250 sig_type=std_logic lab=N10}
C {devices/lab_pin.sym} 7020 330 0 0 {name=l251 sig_type=std_logic lab=sh10}
C {devices/lab_pin.sym} 7020 300 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7150 450 0 0 {name=CBB10 model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7150 420 0 0 {name=l253 sig_type=std_logic lab=sm10}
C {devices/lab_pin.sym} 7150 480 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {local S/D bypass, 8x the fingers' top C} 7210 430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 7300 450 0 0 {name=RSB10 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7300 420 0 0 {name=l255 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 7300 480 0 0 {name=l256 sig_type=std_logic lab=sm10}
T {5 kohm keeps RF on the local bypass} 7360 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 7150 600 0 0 {name=CBC10 model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7150 570 0 0 {name=l257 sig_type=std_logic lab=sh10}
C {devices/lab_pin.sym} 7150 630 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 7300 600 0 0 {name=RSC10 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7300 570 0 0 {name=l259 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 7300 630 0 0 {name=l260 sig_type=std_logic lab=sh10}
C {sg13g2_pr/rppd.sym} 7450 0 0 0 {name=RB10 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7450 -30 0 0 {name=l261 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 7450 30 0 0 {name=l262 sig_type=std_logic lab=N10}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7700 0 0 0 {name=MA11[5:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7720 -30 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7680 0 0 0 {name=l266 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 7720 30 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7720 0 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {17 fingers for 68 fF mid-range} 7760 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7700 150 0 0 {name=MB11[5:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7720 120 0 0 {name=l269 sig_type=std_logic lab=sm11}
C {devices/lab_pin.sym} 7680 150 0 0 {name=l270 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 7720 180 0 0 {name=l271 sig_type=std_logic lab=sm11}
C {devices/lab_pin.sym} 7720 150 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 7700 300 0 0 {name=MC11[4:0] l=0.19u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7720 270 0 0 {name=l273 sig_type=std_logic lab=sh11}
C {devices/lab_pin.sym} 7680 300 0 0 {name=l274 sig_type=std_logic lab=N11}
C {devices/lab_pin.sym} 7720 330 0 0 {name=l275 sig_type=std_logic lab=sh11}
C {devices/lab_pin.sym} 7720 300 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7850 450 0 0 {name=CBB11 model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7850 420 0 0 {name=l277 sig_type=std_logic lab=sm11}
C {devices/lab_pin.sym} 7850 480 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {local S/D bypass, 8x the fingers' top C} 7910 430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 8000 450 0 0 {name=RSB11 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8000 420 0 0 {name=l279 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 8000 480 0 0 {name=l280 sig_type=std_logic lab=sm11}
T {5 kohm keeps RF on the local bypass} 8060 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 7850 600 0 0 {name=CBC11 model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7850 570 0 0 {name=l281 sig_type=std_logic lab=sh11}
C {devices/lab_pin.sym} 7850 630 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 8000 600 0 0 {name=RSC11 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8000 570 0 0 {name=l283 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 8000 630 0 0 {name=l284 sig_type=std_logic lab=sh11}
C {sg13g2_pr/rppd.sym} 8150 0 0 0 {name=RB11 w=0.5e-6 l=47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8150 -30 0 0 {name=l285 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 8150 30 0 0 {name=l286 sig_type=std_logic lab=N11}
T {Generated by xschem/gen/make_line.py; edit the generator, not this file} -400 -300 0 0 0.30 0.30 {}
