v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p_PD lab=PD}
C {ipin.sym} -300 120 0 0 {name=p_PDB lab=PDB}
C {ipin.sym} -300 160 0 0 {name=p_D0 lab=D0}
C {ipin.sym} -300 200 0 0 {name=p_D1 lab=D1}
C {ipin.sym} -300 240 0 0 {name=p_D2 lab=D2}
C {ipin.sym} -300 280 0 0 {name=p_D3 lab=D3}
C {ipin.sym} -300 320 0 0 {name=p_D4 lab=D4}
C {ipin.sym} -300 360 0 0 {name=p_DB0 lab=DB0}
C {ipin.sym} -300 400 0 0 {name=p_DB1 lab=DB1}
C {ipin.sym} -300 440 0 0 {name=p_DB2 lab=DB2}
C {ipin.sym} -300 480 0 0 {name=p_DB3 lab=DB3}
C {ipin.sym} -300 520 0 0 {name=p_DB4 lab=DB4}
C {opin.sym} -300 560 0 0 {name=p_VDAC lab=VDAC}
T {Resistor string} 0 -80 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=MPD l=0.13e-6 w=4e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 20 0 0 {name=l2 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 20 20 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {Ron under 1% of the top leg at 1.08 V} 40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 20 0 0 {name=RTOP0 w=1e-6 l=61.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -10 0 0 {name=l5 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 260 50 0 0 {name=l6 sig_type=std_logic lab=RT1}
T {top leg, 118 units in all, so code 31 stays below VDD - 0.15 V at slow_cold} 300 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 20 0 0 {name=RTOP1 w=1e-6 l=61.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l7 sig_type=std_logic lab=RT1}
C {devices/lab_pin.sym} 520 50 0 0 {name=l8 sig_type=std_logic lab=RT2}
C {sg13g2_pr/rppd.sym} 780 20 0 0 {name=RTOP2 w=1e-6 l=61.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -10 0 0 {name=l9 sig_type=std_logic lab=RT2}
C {devices/lab_pin.sym} 780 50 0 0 {name=l10 sig_type=std_logic lab=T31}
C {sg13g2_pr/rppd.sym} 1040 20 0 0 {name=RS31 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 -10 0 0 {name=l11 sig_type=std_logic lab=T31}
C {devices/lab_pin.sym} 1040 50 0 0 {name=l12 sig_type=std_logic lab=T30}
T {unit 404 ohm, 20 uA at 1.2 V} 1080 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 20 0 0 {name=RS30 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -10 0 0 {name=l13 sig_type=std_logic lab=T30}
C {devices/lab_pin.sym} 1300 50 0 0 {name=l14 sig_type=std_logic lab=T29}
C {sg13g2_pr/rppd.sym} 1560 20 0 0 {name=RS29 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -10 0 0 {name=l15 sig_type=std_logic lab=T29}
C {devices/lab_pin.sym} 1560 50 0 0 {name=l16 sig_type=std_logic lab=T28}
C {sg13g2_pr/rppd.sym} 1820 20 0 0 {name=RS28 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 -10 0 0 {name=l17 sig_type=std_logic lab=T28}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l18 sig_type=std_logic lab=T27}
C {sg13g2_pr/rppd.sym} 2080 20 0 0 {name=RS27 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 -10 0 0 {name=l19 sig_type=std_logic lab=T27}
C {devices/lab_pin.sym} 2080 50 0 0 {name=l20 sig_type=std_logic lab=T26}
C {sg13g2_pr/rppd.sym} 2340 20 0 0 {name=RS26 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 -10 0 0 {name=l21 sig_type=std_logic lab=T26}
C {devices/lab_pin.sym} 2340 50 0 0 {name=l22 sig_type=std_logic lab=T25}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RS25 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l23 sig_type=std_logic lab=T25}
C {devices/lab_pin.sym} 0 230 0 0 {name=l24 sig_type=std_logic lab=T24}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RS24 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 170 0 0 {name=l25 sig_type=std_logic lab=T24}
C {devices/lab_pin.sym} 260 230 0 0 {name=l26 sig_type=std_logic lab=T23}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RS23 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 170 0 0 {name=l27 sig_type=std_logic lab=T23}
C {devices/lab_pin.sym} 520 230 0 0 {name=l28 sig_type=std_logic lab=T22}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=RS22 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 170 0 0 {name=l29 sig_type=std_logic lab=T22}
C {devices/lab_pin.sym} 780 230 0 0 {name=l30 sig_type=std_logic lab=T21}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RS21 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l31 sig_type=std_logic lab=T21}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l32 sig_type=std_logic lab=T20}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RS20 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l33 sig_type=std_logic lab=T20}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l34 sig_type=std_logic lab=T19}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=RS19 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l35 sig_type=std_logic lab=T19}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l36 sig_type=std_logic lab=T18}
C {sg13g2_pr/rppd.sym} 1820 200 0 0 {name=RS18 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l37 sig_type=std_logic lab=T18}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l38 sig_type=std_logic lab=T17}
C {sg13g2_pr/rppd.sym} 2080 200 0 0 {name=RS17 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 170 0 0 {name=l39 sig_type=std_logic lab=T17}
C {devices/lab_pin.sym} 2080 230 0 0 {name=l40 sig_type=std_logic lab=T16}
C {sg13g2_pr/rppd.sym} 2340 200 0 0 {name=RS16 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 170 0 0 {name=l41 sig_type=std_logic lab=T16}
C {devices/lab_pin.sym} 2340 230 0 0 {name=l42 sig_type=std_logic lab=T15}
C {sg13g2_pr/rppd.sym} 0 380 0 0 {name=RS15 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l43 sig_type=std_logic lab=T15}
C {devices/lab_pin.sym} 0 410 0 0 {name=l44 sig_type=std_logic lab=T14}
C {sg13g2_pr/rppd.sym} 260 380 0 0 {name=RS14 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 350 0 0 {name=l45 sig_type=std_logic lab=T14}
C {devices/lab_pin.sym} 260 410 0 0 {name=l46 sig_type=std_logic lab=T13}
C {sg13g2_pr/rppd.sym} 520 380 0 0 {name=RS13 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 350 0 0 {name=l47 sig_type=std_logic lab=T13}
C {devices/lab_pin.sym} 520 410 0 0 {name=l48 sig_type=std_logic lab=T12}
C {sg13g2_pr/rppd.sym} 780 380 0 0 {name=RS12 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 350 0 0 {name=l49 sig_type=std_logic lab=T12}
C {devices/lab_pin.sym} 780 410 0 0 {name=l50 sig_type=std_logic lab=T11}
C {sg13g2_pr/rppd.sym} 1040 380 0 0 {name=RS11 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 350 0 0 {name=l51 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} 1040 410 0 0 {name=l52 sig_type=std_logic lab=T10}
C {sg13g2_pr/rppd.sym} 1300 380 0 0 {name=RS10 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 350 0 0 {name=l53 sig_type=std_logic lab=T10}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l54 sig_type=std_logic lab=T9}
C {sg13g2_pr/rppd.sym} 1560 380 0 0 {name=RS9 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 350 0 0 {name=l55 sig_type=std_logic lab=T9}
C {devices/lab_pin.sym} 1560 410 0 0 {name=l56 sig_type=std_logic lab=T8}
C {sg13g2_pr/rppd.sym} 1820 380 0 0 {name=RS8 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l57 sig_type=std_logic lab=T8}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l58 sig_type=std_logic lab=T7}
C {sg13g2_pr/rppd.sym} 2080 380 0 0 {name=RS7 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 350 0 0 {name=l59 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 2080 410 0 0 {name=l60 sig_type=std_logic lab=T6}
C {sg13g2_pr/rppd.sym} 2340 380 0 0 {name=RS6 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 350 0 0 {name=l61 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 2340 410 0 0 {name=l62 sig_type=std_logic lab=T5}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=RS5 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l63 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 0 590 0 0 {name=l64 sig_type=std_logic lab=T4}
C {sg13g2_pr/rppd.sym} 260 560 0 0 {name=RS4 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 530 0 0 {name=l65 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 260 590 0 0 {name=l66 sig_type=std_logic lab=T3}
C {sg13g2_pr/rppd.sym} 520 560 0 0 {name=RS3 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 530 0 0 {name=l67 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 520 590 0 0 {name=l68 sig_type=std_logic lab=T2}
C {sg13g2_pr/rppd.sym} 780 560 0 0 {name=RS2 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 530 0 0 {name=l69 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 780 590 0 0 {name=l70 sig_type=std_logic lab=T1}
C {sg13g2_pr/rppd.sym} 1040 560 0 0 {name=RS1 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 530 0 0 {name=l71 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1040 590 0 0 {name=l72 sig_type=std_logic lab=T0}
C {sg13g2_pr/rppd.sym} 1300 560 0 0 {name=RBOT0 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l73 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 1300 590 0 0 {name=l74 sig_type=std_logic lab=RB1}
T {6 units put code 0 at VDD * 6 / 155} 1340 600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 560 0 0 {name=RBOT1 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 530 0 0 {name=l75 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} 1560 590 0 0 {name=l76 sig_type=std_logic lab=RB2}
C {sg13g2_pr/rppd.sym} 1820 560 0 0 {name=RBOT2 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l77 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} 1820 590 0 0 {name=l78 sig_type=std_logic lab=RB3}
C {sg13g2_pr/rppd.sym} 2080 560 0 0 {name=RBOT3 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 530 0 0 {name=l79 sig_type=std_logic lab=RB3}
C {devices/lab_pin.sym} 2080 590 0 0 {name=l80 sig_type=std_logic lab=RB4}
C {sg13g2_pr/rppd.sym} 2340 560 0 0 {name=RBOT4 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 530 0 0 {name=l81 sig_type=std_logic lab=RB4}
C {devices/lab_pin.sym} 2340 590 0 0 {name=l82 sig_type=std_logic lab=RB5}
C {sg13g2_pr/rppd.sym} 0 740 0 0 {name=RBOT5 w=2e-6 l=2.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 710 0 0 {name=l83 sig_type=std_logic lab=RB5}
C {devices/lab_pin.sym} 0 770 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {Switch tree, D0 at the taps} 0 880 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=M0_0L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l85 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} -20 980 0 0 {name=l86 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l87 sig_type=std_logic lab=N1_0}
C {devices/lab_pin.sym} 20 980 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {1u: 5 in series stay under 10k at slow_cold} 40 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 980 0 0 {name=M0_0H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 950 0 0 {name=l89 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 240 980 0 0 {name=l90 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 280 1010 0 0 {name=l91 sig_type=std_logic lab=N1_0}
C {devices/lab_pin.sym} 280 980 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 980 0 0 {name=M0_1L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 950 0 0 {name=l93 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 500 980 0 0 {name=l94 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l95 sig_type=std_logic lab=N1_1}
C {devices/lab_pin.sym} 540 980 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 980 0 0 {name=M0_1H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 950 0 0 {name=l97 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 760 980 0 0 {name=l98 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 800 1010 0 0 {name=l99 sig_type=std_logic lab=N1_1}
C {devices/lab_pin.sym} 800 980 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 980 0 0 {name=M0_2L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l101 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l102 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l103 sig_type=std_logic lab=N1_2}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 980 0 0 {name=M0_2H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l105 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 1280 980 0 0 {name=l106 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1320 1010 0 0 {name=l107 sig_type=std_logic lab=N1_2}
C {devices/lab_pin.sym} 1320 980 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 980 0 0 {name=M0_3L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l109 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 1540 980 0 0 {name=l110 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 1580 1010 0 0 {name=l111 sig_type=std_logic lab=N1_3}
C {devices/lab_pin.sym} 1580 980 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 980 0 0 {name=M0_3H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 950 0 0 {name=l113 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 1800 980 0 0 {name=l114 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1840 1010 0 0 {name=l115 sig_type=std_logic lab=N1_3}
C {devices/lab_pin.sym} 1840 980 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 980 0 0 {name=M0_4L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 950 0 0 {name=l117 sig_type=std_logic lab=T8}
C {devices/lab_pin.sym} 2060 980 0 0 {name=l118 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 2100 1010 0 0 {name=l119 sig_type=std_logic lab=N1_4}
C {devices/lab_pin.sym} 2100 980 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 980 0 0 {name=M0_4H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 950 0 0 {name=l121 sig_type=std_logic lab=T9}
C {devices/lab_pin.sym} 2320 980 0 0 {name=l122 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 2360 1010 0 0 {name=l123 sig_type=std_logic lab=N1_4}
C {devices/lab_pin.sym} 2360 980 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=M0_5L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l125 sig_type=std_logic lab=T10}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l126 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l127 sig_type=std_logic lab=N1_5}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1160 0 0 {name=M0_5H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l129 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l130 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 280 1190 0 0 {name=l131 sig_type=std_logic lab=N1_5}
C {devices/lab_pin.sym} 280 1160 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1160 0 0 {name=M0_6L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l133 sig_type=std_logic lab=T12}
C {devices/lab_pin.sym} 500 1160 0 0 {name=l134 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 540 1190 0 0 {name=l135 sig_type=std_logic lab=N1_6}
C {devices/lab_pin.sym} 540 1160 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1160 0 0 {name=M0_6H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l137 sig_type=std_logic lab=T13}
C {devices/lab_pin.sym} 760 1160 0 0 {name=l138 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 800 1190 0 0 {name=l139 sig_type=std_logic lab=N1_6}
C {devices/lab_pin.sym} 800 1160 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1160 0 0 {name=M0_7L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1130 0 0 {name=l141 sig_type=std_logic lab=T14}
C {devices/lab_pin.sym} 1020 1160 0 0 {name=l142 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 1060 1190 0 0 {name=l143 sig_type=std_logic lab=N1_7}
C {devices/lab_pin.sym} 1060 1160 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1160 0 0 {name=M0_7H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1130 0 0 {name=l145 sig_type=std_logic lab=T15}
C {devices/lab_pin.sym} 1280 1160 0 0 {name=l146 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1320 1190 0 0 {name=l147 sig_type=std_logic lab=N1_7}
C {devices/lab_pin.sym} 1320 1160 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1160 0 0 {name=M0_8L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1130 0 0 {name=l149 sig_type=std_logic lab=T16}
C {devices/lab_pin.sym} 1540 1160 0 0 {name=l150 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 1580 1190 0 0 {name=l151 sig_type=std_logic lab=N1_8}
C {devices/lab_pin.sym} 1580 1160 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1160 0 0 {name=M0_8H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 1130 0 0 {name=l153 sig_type=std_logic lab=T17}
C {devices/lab_pin.sym} 1800 1160 0 0 {name=l154 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1840 1190 0 0 {name=l155 sig_type=std_logic lab=N1_8}
C {devices/lab_pin.sym} 1840 1160 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1160 0 0 {name=M0_9L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 1130 0 0 {name=l157 sig_type=std_logic lab=T18}
C {devices/lab_pin.sym} 2060 1160 0 0 {name=l158 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 2100 1190 0 0 {name=l159 sig_type=std_logic lab=N1_9}
C {devices/lab_pin.sym} 2100 1160 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1160 0 0 {name=M0_9H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 1130 0 0 {name=l161 sig_type=std_logic lab=T19}
C {devices/lab_pin.sym} 2320 1160 0 0 {name=l162 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 2360 1190 0 0 {name=l163 sig_type=std_logic lab=N1_9}
C {devices/lab_pin.sym} 2360 1160 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1340 0 0 {name=M0_10L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l165 sig_type=std_logic lab=T20}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l166 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l167 sig_type=std_logic lab=N1_10}
C {devices/lab_pin.sym} 20 1340 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1340 0 0 {name=M0_10H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1310 0 0 {name=l169 sig_type=std_logic lab=T21}
C {devices/lab_pin.sym} 240 1340 0 0 {name=l170 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 280 1370 0 0 {name=l171 sig_type=std_logic lab=N1_10}
C {devices/lab_pin.sym} 280 1340 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1340 0 0 {name=M0_11L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l173 sig_type=std_logic lab=T22}
C {devices/lab_pin.sym} 500 1340 0 0 {name=l174 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l175 sig_type=std_logic lab=N1_11}
C {devices/lab_pin.sym} 540 1340 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1340 0 0 {name=M0_11H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l177 sig_type=std_logic lab=T23}
C {devices/lab_pin.sym} 760 1340 0 0 {name=l178 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l179 sig_type=std_logic lab=N1_11}
C {devices/lab_pin.sym} 800 1340 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1340 0 0 {name=M0_12L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1310 0 0 {name=l181 sig_type=std_logic lab=T24}
C {devices/lab_pin.sym} 1020 1340 0 0 {name=l182 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 1060 1370 0 0 {name=l183 sig_type=std_logic lab=N1_12}
C {devices/lab_pin.sym} 1060 1340 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1340 0 0 {name=M0_12H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1310 0 0 {name=l185 sig_type=std_logic lab=T25}
C {devices/lab_pin.sym} 1280 1340 0 0 {name=l186 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l187 sig_type=std_logic lab=N1_12}
C {devices/lab_pin.sym} 1320 1340 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1340 0 0 {name=M0_13L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1310 0 0 {name=l189 sig_type=std_logic lab=T26}
C {devices/lab_pin.sym} 1540 1340 0 0 {name=l190 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 1580 1370 0 0 {name=l191 sig_type=std_logic lab=N1_13}
C {devices/lab_pin.sym} 1580 1340 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1340 0 0 {name=M0_13H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 1310 0 0 {name=l193 sig_type=std_logic lab=T27}
C {devices/lab_pin.sym} 1800 1340 0 0 {name=l194 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1840 1370 0 0 {name=l195 sig_type=std_logic lab=N1_13}
C {devices/lab_pin.sym} 1840 1340 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1340 0 0 {name=M0_14L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 1310 0 0 {name=l197 sig_type=std_logic lab=T28}
C {devices/lab_pin.sym} 2060 1340 0 0 {name=l198 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=l199 sig_type=std_logic lab=N1_14}
C {devices/lab_pin.sym} 2100 1340 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1340 0 0 {name=M0_14H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 1310 0 0 {name=l201 sig_type=std_logic lab=T29}
C {devices/lab_pin.sym} 2320 1340 0 0 {name=l202 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 2360 1370 0 0 {name=l203 sig_type=std_logic lab=N1_14}
C {devices/lab_pin.sym} 2360 1340 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=M0_15L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l205 sig_type=std_logic lab=T30}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l206 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l207 sig_type=std_logic lab=N1_15}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1520 0 0 {name=M0_15H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1490 0 0 {name=l209 sig_type=std_logic lab=T31}
C {devices/lab_pin.sym} 240 1520 0 0 {name=l210 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 280 1550 0 0 {name=l211 sig_type=std_logic lab=N1_15}
C {devices/lab_pin.sym} 280 1520 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M1_0L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l213 sig_type=std_logic lab=N1_0}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l214 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l215 sig_type=std_logic lab=N2_0}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1700 0 0 {name=M1_0H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1670 0 0 {name=l217 sig_type=std_logic lab=N1_1}
C {devices/lab_pin.sym} 240 1700 0 0 {name=l218 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 280 1730 0 0 {name=l219 sig_type=std_logic lab=N2_0}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1700 0 0 {name=M1_1L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1670 0 0 {name=l221 sig_type=std_logic lab=N1_2}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l222 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l223 sig_type=std_logic lab=N2_1}
C {devices/lab_pin.sym} 540 1700 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1700 0 0 {name=M1_1H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1670 0 0 {name=l225 sig_type=std_logic lab=N1_3}
C {devices/lab_pin.sym} 760 1700 0 0 {name=l226 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l227 sig_type=std_logic lab=N2_1}
C {devices/lab_pin.sym} 800 1700 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1700 0 0 {name=M1_2L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1670 0 0 {name=l229 sig_type=std_logic lab=N1_4}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l230 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l231 sig_type=std_logic lab=N2_2}
C {devices/lab_pin.sym} 1060 1700 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1700 0 0 {name=M1_2H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1670 0 0 {name=l233 sig_type=std_logic lab=N1_5}
C {devices/lab_pin.sym} 1280 1700 0 0 {name=l234 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1320 1730 0 0 {name=l235 sig_type=std_logic lab=N2_2}
C {devices/lab_pin.sym} 1320 1700 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1700 0 0 {name=M1_3L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1670 0 0 {name=l237 sig_type=std_logic lab=N1_6}
C {devices/lab_pin.sym} 1540 1700 0 0 {name=l238 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 1580 1730 0 0 {name=l239 sig_type=std_logic lab=N2_3}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1700 0 0 {name=M1_3H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 1670 0 0 {name=l241 sig_type=std_logic lab=N1_7}
C {devices/lab_pin.sym} 1800 1700 0 0 {name=l242 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1840 1730 0 0 {name=l243 sig_type=std_logic lab=N2_3}
C {devices/lab_pin.sym} 1840 1700 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1700 0 0 {name=M1_4L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 1670 0 0 {name=l245 sig_type=std_logic lab=N1_8}
C {devices/lab_pin.sym} 2060 1700 0 0 {name=l246 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 2100 1730 0 0 {name=l247 sig_type=std_logic lab=N2_4}
C {devices/lab_pin.sym} 2100 1700 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1700 0 0 {name=M1_4H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 1670 0 0 {name=l249 sig_type=std_logic lab=N1_9}
C {devices/lab_pin.sym} 2320 1700 0 0 {name=l250 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2360 1730 0 0 {name=l251 sig_type=std_logic lab=N2_4}
C {devices/lab_pin.sym} 2360 1700 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1880 0 0 {name=M1_5L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l253 sig_type=std_logic lab=N1_10}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l254 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l255 sig_type=std_logic lab=N2_5}
C {devices/lab_pin.sym} 20 1880 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1880 0 0 {name=M1_5H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1850 0 0 {name=l257 sig_type=std_logic lab=N1_11}
C {devices/lab_pin.sym} 240 1880 0 0 {name=l258 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 280 1910 0 0 {name=l259 sig_type=std_logic lab=N2_5}
C {devices/lab_pin.sym} 280 1880 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1880 0 0 {name=M1_6L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1850 0 0 {name=l261 sig_type=std_logic lab=N1_12}
C {devices/lab_pin.sym} 500 1880 0 0 {name=l262 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 540 1910 0 0 {name=l263 sig_type=std_logic lab=N2_6}
C {devices/lab_pin.sym} 540 1880 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1880 0 0 {name=M1_6H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1850 0 0 {name=l265 sig_type=std_logic lab=N1_13}
C {devices/lab_pin.sym} 760 1880 0 0 {name=l266 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 800 1910 0 0 {name=l267 sig_type=std_logic lab=N2_6}
C {devices/lab_pin.sym} 800 1880 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1880 0 0 {name=M1_7L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1850 0 0 {name=l269 sig_type=std_logic lab=N1_14}
C {devices/lab_pin.sym} 1020 1880 0 0 {name=l270 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 1060 1910 0 0 {name=l271 sig_type=std_logic lab=N2_7}
C {devices/lab_pin.sym} 1060 1880 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1880 0 0 {name=M1_7H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1850 0 0 {name=l273 sig_type=std_logic lab=N1_15}
C {devices/lab_pin.sym} 1280 1880 0 0 {name=l274 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1320 1910 0 0 {name=l275 sig_type=std_logic lab=N2_7}
C {devices/lab_pin.sym} 1320 1880 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=M2_0L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l277 sig_type=std_logic lab=N2_0}
C {devices/lab_pin.sym} -20 2060 0 0 {name=l278 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 20 2090 0 0 {name=l279 sig_type=std_logic lab=N3_0}
C {devices/lab_pin.sym} 20 2060 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2060 0 0 {name=M2_0H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2030 0 0 {name=l281 sig_type=std_logic lab=N2_1}
C {devices/lab_pin.sym} 240 2060 0 0 {name=l282 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 280 2090 0 0 {name=l283 sig_type=std_logic lab=N3_0}
C {devices/lab_pin.sym} 280 2060 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2060 0 0 {name=M2_1L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2030 0 0 {name=l285 sig_type=std_logic lab=N2_2}
C {devices/lab_pin.sym} 500 2060 0 0 {name=l286 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 540 2090 0 0 {name=l287 sig_type=std_logic lab=N3_1}
C {devices/lab_pin.sym} 540 2060 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2060 0 0 {name=M2_1H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2030 0 0 {name=l289 sig_type=std_logic lab=N2_3}
C {devices/lab_pin.sym} 760 2060 0 0 {name=l290 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 800 2090 0 0 {name=l291 sig_type=std_logic lab=N3_1}
C {devices/lab_pin.sym} 800 2060 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2060 0 0 {name=M2_2L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 2030 0 0 {name=l293 sig_type=std_logic lab=N2_4}
C {devices/lab_pin.sym} 1020 2060 0 0 {name=l294 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 1060 2090 0 0 {name=l295 sig_type=std_logic lab=N3_2}
C {devices/lab_pin.sym} 1060 2060 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2060 0 0 {name=M2_2H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 2030 0 0 {name=l297 sig_type=std_logic lab=N2_5}
C {devices/lab_pin.sym} 1280 2060 0 0 {name=l298 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1320 2090 0 0 {name=l299 sig_type=std_logic lab=N3_2}
C {devices/lab_pin.sym} 1320 2060 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2060 0 0 {name=M2_3L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 2030 0 0 {name=l301 sig_type=std_logic lab=N2_6}
C {devices/lab_pin.sym} 1540 2060 0 0 {name=l302 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 1580 2090 0 0 {name=l303 sig_type=std_logic lab=N3_3}
C {devices/lab_pin.sym} 1580 2060 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2060 0 0 {name=M2_3H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 2030 0 0 {name=l305 sig_type=std_logic lab=N2_7}
C {devices/lab_pin.sym} 1800 2060 0 0 {name=l306 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1840 2090 0 0 {name=l307 sig_type=std_logic lab=N3_3}
C {devices/lab_pin.sym} 1840 2060 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=M3_0L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l309 sig_type=std_logic lab=N3_0}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l310 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l311 sig_type=std_logic lab=N4_0}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2240 0 0 {name=M3_0H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2210 0 0 {name=l313 sig_type=std_logic lab=N3_1}
C {devices/lab_pin.sym} 240 2240 0 0 {name=l314 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 280 2270 0 0 {name=l315 sig_type=std_logic lab=N4_0}
C {devices/lab_pin.sym} 280 2240 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2240 0 0 {name=M3_1L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2210 0 0 {name=l317 sig_type=std_logic lab=N3_2}
C {devices/lab_pin.sym} 500 2240 0 0 {name=l318 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 540 2270 0 0 {name=l319 sig_type=std_logic lab=N4_1}
C {devices/lab_pin.sym} 540 2240 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2240 0 0 {name=M3_1H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2210 0 0 {name=l321 sig_type=std_logic lab=N3_3}
C {devices/lab_pin.sym} 760 2240 0 0 {name=l322 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 800 2270 0 0 {name=l323 sig_type=std_logic lab=N4_1}
C {devices/lab_pin.sym} 800 2240 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2420 0 0 {name=M4_0L l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l325 sig_type=std_logic lab=N4_0}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l326 sig_type=std_logic lab=DB4}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l327 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2420 0 0 {name=M4_0H l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2390 0 0 {name=l329 sig_type=std_logic lab=N4_1}
C {devices/lab_pin.sym} 240 2420 0 0 {name=l330 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 280 2450 0 0 {name=l331 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 280 2420 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 2600 0 0 {name=CWVDAC m=1 value=5f footprint=1206 device=capacitor}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l333 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l334 sig_type=std_logic lab=VSS}
T {estimated wire load} 40 2640 0 0 0.15 0.15 {}
T {Generated by xschem/gen/make_dac.py; edit the generator, not this file} -400 -300 0 0 0.30 0.30 {}
