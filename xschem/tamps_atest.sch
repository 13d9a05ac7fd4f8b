v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p_TEN lab=TEN}
C {ipin.sym} -300 120 0 0 {name=p_TENB lab=TENB}
C {ipin.sym} -300 160 0 0 {name=p_SEL lab=SEL}
C {ipin.sym} -300 200 0 0 {name=p_SELB lab=SELB}
C {ipin.sym} -300 240 0 0 {name=p_IB lab=IB}
C {ipin.sym} -300 280 0 0 {name=p_VCTL lab=VCTL}
C {ipin.sym} -300 320 0 0 {name=p_VDET lab=VDET}
C {opin.sym} -300 360 0 0 {name=p_ATEST lab=ATEST}
T {Divider C} 0 -80 0 0 0.40 0.40 {}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=RC0 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l1 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=C_1}
T {40k units, 480k in all} 40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 20 0 0 {name=RC1 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -10 0 0 {name=l3 sig_type=std_logic lab=C_1}
C {devices/lab_pin.sym} 260 50 0 0 {name=l4 sig_type=std_logic lab=C_2}
C {sg13g2_pr/rppd.sym} 520 20 0 0 {name=RC2 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l5 sig_type=std_logic lab=C_2}
C {devices/lab_pin.sym} 520 50 0 0 {name=l6 sig_type=std_logic lab=C_3}
C {sg13g2_pr/rppd.sym} 780 20 0 0 {name=RC3 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -10 0 0 {name=l7 sig_type=std_logic lab=C_3}
C {devices/lab_pin.sym} 780 50 0 0 {name=l8 sig_type=std_logic lab=C_4}
C {sg13g2_pr/rppd.sym} 1040 20 0 0 {name=RC4 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 -10 0 0 {name=l9 sig_type=std_logic lab=C_4}
C {devices/lab_pin.sym} 1040 50 0 0 {name=l10 sig_type=std_logic lab=C_5}
C {sg13g2_pr/rppd.sym} 1300 20 0 0 {name=RC5 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -10 0 0 {name=l11 sig_type=std_logic lab=C_5}
C {devices/lab_pin.sym} 1300 50 0 0 {name=l12 sig_type=std_logic lab=C_6}
C {sg13g2_pr/rppd.sym} 1560 20 0 0 {name=RC6 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -10 0 0 {name=l13 sig_type=std_logic lab=C_6}
C {devices/lab_pin.sym} 1560 50 0 0 {name=l14 sig_type=std_logic lab=C_7}
C {sg13g2_pr/rppd.sym} 1820 20 0 0 {name=RC7 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 -10 0 0 {name=l15 sig_type=std_logic lab=C_7}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l16 sig_type=std_logic lab=C_8}
C {sg13g2_pr/rppd.sym} 2080 20 0 0 {name=RC8 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 -10 0 0 {name=l17 sig_type=std_logic lab=C_8}
C {devices/lab_pin.sym} 2080 50 0 0 {name=l18 sig_type=std_logic lab=CTAP}
C {sg13g2_pr/rppd.sym} 2340 20 0 0 {name=RC9 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 -10 0 0 {name=l19 sig_type=std_logic lab=CTAP}
C {devices/lab_pin.sym} 2340 50 0 0 {name=l20 sig_type=std_logic lab=C_10}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RC10 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l21 sig_type=std_logic lab=C_10}
C {devices/lab_pin.sym} 0 230 0 0 {name=l22 sig_type=std_logic lab=C_11}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RC11 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 170 0 0 {name=l23 sig_type=std_logic lab=C_11}
C {devices/lab_pin.sym} 260 230 0 0 {name=l24 sig_type=std_logic lab=C_BOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MCSW1 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l25 sig_type=std_logic lab=C_BOT}
C {devices/lab_pin.sym} 500 200 0 0 {name=l26 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 540 230 0 0 {name=l27 sig_type=std_logic lab=C_MID}
C {devices/lab_pin.sym} 540 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {off in normal mode} 560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MCSW2 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l29 sig_type=std_logic lab=C_MID}
C {devices/lab_pin.sym} 760 200 0 0 {name=l30 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 800 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {Divider D} 0 340 0 0 0.40 0.40 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RD0 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l33 sig_type=std_logic lab=VDET}
C {devices/lab_pin.sym} 0 470 0 0 {name=l34 sig_type=std_logic lab=D_1}
T {same as the VCTL divider} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 440 0 0 {name=RD1 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 410 0 0 {name=l35 sig_type=std_logic lab=D_1}
C {devices/lab_pin.sym} 260 470 0 0 {name=l36 sig_type=std_logic lab=D_2}
C {sg13g2_pr/rppd.sym} 520 440 0 0 {name=RD2 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 410 0 0 {name=l37 sig_type=std_logic lab=D_2}
C {devices/lab_pin.sym} 520 470 0 0 {name=l38 sig_type=std_logic lab=D_3}
C {sg13g2_pr/rppd.sym} 780 440 0 0 {name=RD3 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 410 0 0 {name=l39 sig_type=std_logic lab=D_3}
C {devices/lab_pin.sym} 780 470 0 0 {name=l40 sig_type=std_logic lab=D_4}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RD4 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 410 0 0 {name=l41 sig_type=std_logic lab=D_4}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l42 sig_type=std_logic lab=D_5}
C {sg13g2_pr/rppd.sym} 1300 440 0 0 {name=RD5 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l43 sig_type=std_logic lab=D_5}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l44 sig_type=std_logic lab=D_6}
C {sg13g2_pr/rppd.sym} 1560 440 0 0 {name=RD6 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 410 0 0 {name=l45 sig_type=std_logic lab=D_6}
C {devices/lab_pin.sym} 1560 470 0 0 {name=l46 sig_type=std_logic lab=D_7}
C {sg13g2_pr/rppd.sym} 1820 440 0 0 {name=RD7 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l47 sig_type=std_logic lab=D_7}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l48 sig_type=std_logic lab=D_8}
C {sg13g2_pr/rppd.sym} 2080 440 0 0 {name=RD8 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 410 0 0 {name=l49 sig_type=std_logic lab=D_8}
C {devices/lab_pin.sym} 2080 470 0 0 {name=l50 sig_type=std_logic lab=DTAP}
C {sg13g2_pr/rppd.sym} 2340 440 0 0 {name=RD9 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 410 0 0 {name=l51 sig_type=std_logic lab=DTAP}
C {devices/lab_pin.sym} 2340 470 0 0 {name=l52 sig_type=std_logic lab=D_10}
C {sg13g2_pr/rppd.sym} 0 620 0 0 {name=RD10 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 590 0 0 {name=l53 sig_type=std_logic lab=D_10}
C {devices/lab_pin.sym} 0 650 0 0 {name=l54 sig_type=std_logic lab=D_11}
C {sg13g2_pr/rppd.sym} 260 620 0 0 {name=RD11 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 590 0 0 {name=l55 sig_type=std_logic lab=D_11}
C {devices/lab_pin.sym} 260 650 0 0 {name=l56 sig_type=std_logic lab=D_BOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 620 0 0 {name=MDSW1 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 590 0 0 {name=l57 sig_type=std_logic lab=D_BOT}
C {devices/lab_pin.sym} 500 620 0 0 {name=l58 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 540 650 0 0 {name=l59 sig_type=std_logic lab=D_MID}
C {devices/lab_pin.sym} 540 620 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {off in normal mode} 560 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 620 0 0 {name=MDSW2 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 590 0 0 {name=l61 sig_type=std_logic lab=D_MID}
C {devices/lab_pin.sym} 760 620 0 0 {name=l62 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 800 650 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 620 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {Divider F} 0 760 0 0 0.40 0.40 {}
C {sg13g2_pr/rppd.sym} 0 860 0 0 {name=RF0 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 830 0 0 {name=l65 sig_type=std_logic lab=ATEST}
C {devices/lab_pin.sym} 0 890 0 0 {name=l66 sig_type=std_logic lab=F_1}
T {replica of the input dividers} 40 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 860 0 0 {name=RF1 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 830 0 0 {name=l67 sig_type=std_logic lab=F_1}
C {devices/lab_pin.sym} 260 890 0 0 {name=l68 sig_type=std_logic lab=F_2}
C {sg13g2_pr/rppd.sym} 520 860 0 0 {name=RF2 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 830 0 0 {name=l69 sig_type=std_logic lab=F_2}
C {devices/lab_pin.sym} 520 890 0 0 {name=l70 sig_type=std_logic lab=F_3}
C {sg13g2_pr/rppd.sym} 780 860 0 0 {name=RF3 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 830 0 0 {name=l71 sig_type=std_logic lab=F_3}
C {devices/lab_pin.sym} 780 890 0 0 {name=l72 sig_type=std_logic lab=F_4}
C {sg13g2_pr/rppd.sym} 1040 860 0 0 {name=RF4 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l73 sig_type=std_logic lab=F_4}
C {devices/lab_pin.sym} 1040 890 0 0 {name=l74 sig_type=std_logic lab=F_5}
C {sg13g2_pr/rppd.sym} 1300 860 0 0 {name=RF5 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l75 sig_type=std_logic lab=F_5}
C {devices/lab_pin.sym} 1300 890 0 0 {name=l76 sig_type=std_logic lab=F_6}
C {sg13g2_pr/rppd.sym} 1560 860 0 0 {name=RF6 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 830 0 0 {name=l77 sig_type=std_logic lab=F_6}
C {devices/lab_pin.sym} 1560 890 0 0 {name=l78 sig_type=std_logic lab=F_7}
C {sg13g2_pr/rppd.sym} 1820 860 0 0 {name=RF7 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l79 sig_type=std_logic lab=F_7}
C {devices/lab_pin.sym} 1820 890 0 0 {name=l80 sig_type=std_logic lab=F_8}
C {sg13g2_pr/rppd.sym} 2080 860 0 0 {name=RF8 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 830 0 0 {name=l81 sig_type=std_logic lab=F_8}
C {devices/lab_pin.sym} 2080 890 0 0 {name=l82 sig_type=std_logic lab=FTAP}
C {sg13g2_pr/rppd.sym} 2340 860 0 0 {name=RF9 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 830 0 0 {name=l83 sig_type=std_logic lab=FTAP}
C {devices/lab_pin.sym} 2340 890 0 0 {name=l84 sig_type=std_logic lab=F_10}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RF10 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l85 sig_type=std_logic lab=F_10}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l86 sig_type=std_logic lab=F_11}
C {sg13g2_pr/rppd.sym} 260 1040 0 0 {name=RF11 w=1e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 1010 0 0 {name=l87 sig_type=std_logic lab=F_11}
C {devices/lab_pin.sym} 260 1070 0 0 {name=l88 sig_type=std_logic lab=F_BOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1040 0 0 {name=MFSW1 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l89 sig_type=std_logic lab=F_BOT}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l90 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l91 sig_type=std_logic lab=F_MID}
C {devices/lab_pin.sym} 540 1040 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {off in normal mode} 560 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1040 0 0 {name=MFSW2 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1010 0 0 {name=l93 sig_type=std_logic lab=F_MID}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l94 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1040 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {Mux} 0 1180 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MMUXC l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l97 sig_type=std_logic lab=CTAP}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l98 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l99 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {gate load only} 40 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1280 0 0 {name=MMUXD l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l101 sig_type=std_logic lab=DTAP}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l102 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 280 1310 0 0 {name=l103 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 280 1280 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=MMUXF l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l105 sig_type=std_logic lab=FTAP}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l106 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l107 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 540 1280 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {dummy to match the mux} 560 1320 0 0 0.15 0.15 {}
T {Bias} 0 1420 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MIBSW l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l109 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l110 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l111 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {stops IB in normal mode} 40 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1520 0 0 {name=MNB l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1490 0 0 {name=l113 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 240 1520 0 0 {name=l114 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 280 1550 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1520 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {10 uA diode} 300 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1520 0 0 {name=MNBOFF l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1490 0 0 {name=l117 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 500 1520 0 0 {name=l118 sig_type=std_logic lab=TENB}
C {devices/lab_pin.sym} 540 1550 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1520 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {clamps, minimum size} 560 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1520 0 0 {name=MNPB l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1490 0 0 {name=l121 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 760 1520 0 0 {name=l122 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 800 1550 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1520 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {copy of the diode} 820 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1520 0 0 {name=MPB l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1490 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1520 0 0 {name=l126 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 1550 0 0 {name=l127 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 1520 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {PMOS unit, 10 uA} 1080 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1520 0 0 {name=MPBOFF l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1490 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1520 0 0 {name=l130 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 1320 1550 0 0 {name=l131 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1320 1520 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {clamp} 1340 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1520 0 0 {name=MPCB l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1490 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 1520 0 0 {name=l134 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1580 1550 0 0 {name=l135 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1580 1520 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {one unit} 1600 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1520 0 0 {name=MNCB l=1e-6 w=20e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 1490 0 0 {name=l137 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1800 1520 0 0 {name=l138 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1840 1550 0 0 {name=l139 sig_type=std_logic lab=CBR}
C {devices/lab_pin.sym} 1840 1520 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {cascode replica at twice the current} 1860 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2080 1520 0 0 {name=RCB w=1e-6 l=57.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 1490 0 0 {name=l141 sig_type=std_logic lab=CBR}
C {devices/lab_pin.sym} 2080 1550 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {15 k: about 0.15 V across the loads} 2120 1560 0 0 0.15 0.15 {}
T {First stage} 0 1660 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MTAIL l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l144 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l145 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l146 sig_type=std_logic lab=VDD}
T {one unit} 40 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1760 0 0 {name=MINN l=4e-6 w=32e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1730 0 0 {name=l147 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l148 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 280 1790 0 0 {name=l149 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {128 um2, bulk on VDD keeps it saturated near 0 V} 300 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1760 0 0 {name=MINP l=4e-6 w=32e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l151 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l152 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 540 1790 0 0 {name=l153 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 540 1760 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1760 0 0 {name=MLOAD1 l=8e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l155 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 760 1760 0 0 {name=l156 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 800 1790 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1760 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {64 um2 and long L for a small offset share} 820 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1760 0 0 {name=MLOAD2 l=8e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l159 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l160 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1060 1790 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1760 0 0 {name=MCAS1 l=1e-6 w=10e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1730 0 0 {name=l163 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l164 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1320 1790 0 0 {name=l165 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1320 1760 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {cascode, the loads alone give a gain near 40} 1340 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1760 0 0 {name=MCAS2 l=1e-6 w=10e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1730 0 0 {name=l167 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1540 1760 0 0 {name=l168 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1580 1790 0 0 {name=l169 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1760 0 0 {name=MX2OFF l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 1730 0 0 {name=l171 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1800 1760 0 0 {name=l172 sig_type=std_logic lab=TENB}
C {devices/lab_pin.sym} 1840 1790 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 1760 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {holds MOUT off} 1860 1800 0 0 0.15 0.15 {}
T {Output stage} 0 1900 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MOUT l=4e-6 w=48e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l175 sig_type=std_logic lab=ATEST}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l176 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {wide so it still sinks 40 uA at 0.1 V} 40 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2000 0 0 {name=MSRC0 l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1970 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 2000 0 0 {name=l180 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 280 2030 0 0 {name=l181 sig_type=std_logic lab=ATEST}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l182 sig_type=std_logic lab=VDD}
T {four units, 40 uA} 300 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2000 0 0 {name=MSRC1 l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1970 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l184 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 540 2030 0 0 {name=l185 sig_type=std_logic lab=ATEST}
C {devices/lab_pin.sym} 540 2000 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2000 0 0 {name=MSRC2 l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1970 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 2000 0 0 {name=l188 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 800 2030 0 0 {name=l189 sig_type=std_logic lab=ATEST}
C {devices/lab_pin.sym} 800 2000 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2000 0 0 {name=MSRC3 l=1e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1970 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l192 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 2030 0 0 {name=l193 sig_type=std_logic lab=ATEST}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1300 2000 0 0 {name=RZ w=1e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 1970 0 0 {name=l195 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1300 2030 0 0 {name=l196 sig_type=std_logic lab=XZ}
T {40 k zero near the 50 pF output pole} 1340 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 2000 0 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1970 0 0 {name=l197 sig_type=std_logic lab=XZ}
C {devices/lab_pin.sym} 1560 2030 0 0 {name=l198 sig_type=std_logic lab=ATEST}
T {3.7 pF Miller, bottom plate on ATEST} 1600 2040 0 0 0.15 0.15 {}
T {Generated by xschem/gen/make_atest.py; edit the generator, not this file} -400 -300 0 0 0.30 0.30 {}
