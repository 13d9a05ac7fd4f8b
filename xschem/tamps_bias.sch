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
C {opin.sym} -300 160 0 0 {name=p_IB_BUF lab=IB_BUF}
C {opin.sym} -300 200 0 0 {name=p_IB_DET lab=IB_DET}
C {opin.sym} -300 240 0 0 {name=p_IB_ATEST lab=IB_ATEST}
C {opin.sym} -300 280 0 0 {name=p_VSH lab=VSH}
C {opin.sym} -300 320 0 0 {name=p_VSM lab=VSM}
T {Constant-gm core} 0 -80 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MN1 l=2e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l1 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 20 0 0 {name=l2 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 20 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {unit device} 40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 20 0 0 {name=MN2 l=2e-6 w=16e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -10 0 0 {name=l5 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 240 20 0 0 {name=l6 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 280 50 0 0 {name=l7 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 280 20 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {eight units} 300 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 20 0 0 {name=RS w=1e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l9 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 520 50 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {sets 10 uA} 560 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 20 0 0 {name=MP1 l=1e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 20 0 0 {name=l12 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 800 50 0 0 {name=l13 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 800 20 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {1 um L for supply rejection} 820 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 20 0 0 {name=MP2 l=1e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -10 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l16 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l17 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 20 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {matches MP1} 1080 60 0 0 0.15 0.15 {}
T {Outputs} 0 160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPB l=1e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=IB_BUF}
C {devices/lab_pin.sym} 20 260 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {copy of MP2} 40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MPD l=1e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 260 0 0 {name=l24 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 290 0 0 {name=l25 sig_type=std_logic lab=IB_DET}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {copy of MP2} 300 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MPA l=1e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 260 0 0 {name=l28 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 290 0 0 {name=l29 sig_type=std_logic lab=IB_ATEST}
C {devices/lab_pin.sym} 540 260 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {copy of MP2} 560 300 0 0 0.15 0.15 {}
T {Raised varactor levels} 0 400 0 0 0.40 0.40 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RV0 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 530 0 0 {name=l32 sig_type=std_logic lab=v1}
T {33 kohm unit, 1 uA in all} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 500 0 0 {name=RV1 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 470 0 0 {name=l33 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 260 530 0 0 {name=l34 sig_type=std_logic lab=v2}
C {sg13g2_pr/rppd.sym} 520 500 0 0 {name=RV2 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 470 0 0 {name=l35 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 520 530 0 0 {name=l36 sig_type=std_logic lab=v3}
C {sg13g2_pr/rppd.sym} 780 500 0 0 {name=RV3 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 470 0 0 {name=l37 sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} 780 530 0 0 {name=l38 sig_type=std_logic lab=v4}
C {sg13g2_pr/rppd.sym} 1040 500 0 0 {name=RV4 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l39 sig_type=std_logic lab=v4}
C {devices/lab_pin.sym} 1040 530 0 0 {name=l40 sig_type=std_logic lab=v5}
C {sg13g2_pr/rppd.sym} 1300 500 0 0 {name=RV5 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l41 sig_type=std_logic lab=v5}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l42 sig_type=std_logic lab=v6}
C {sg13g2_pr/rppd.sym} 1560 500 0 0 {name=RV6 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 470 0 0 {name=l43 sig_type=std_logic lab=v6}
C {devices/lab_pin.sym} 1560 530 0 0 {name=l44 sig_type=std_logic lab=v7}
C {sg13g2_pr/rppd.sym} 1820 500 0 0 {name=RV7 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l45 sig_type=std_logic lab=v7}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l46 sig_type=std_logic lab=v8}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=RV8 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 650 0 0 {name=l47 sig_type=std_logic lab=v8}
C {devices/lab_pin.sym} 0 710 0 0 {name=l48 sig_type=std_logic lab=v9}
C {sg13g2_pr/rppd.sym} 260 680 0 0 {name=RV9 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 650 0 0 {name=l49 sig_type=std_logic lab=v9}
C {devices/lab_pin.sym} 260 710 0 0 {name=l50 sig_type=std_logic lab=v10}
C {sg13g2_pr/rppd.sym} 520 680 0 0 {name=RV10 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 650 0 0 {name=l51 sig_type=std_logic lab=v10}
C {devices/lab_pin.sym} 520 710 0 0 {name=l52 sig_type=std_logic lab=v11}
C {sg13g2_pr/rppd.sym} 780 680 0 0 {name=RV11 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 650 0 0 {name=l53 sig_type=std_logic lab=v11}
C {devices/lab_pin.sym} 780 710 0 0 {name=l54 sig_type=std_logic lab=v12}
C {sg13g2_pr/rppd.sym} 1040 680 0 0 {name=RV12 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 650 0 0 {name=l55 sig_type=std_logic lab=v12}
C {devices/lab_pin.sym} 1040 710 0 0 {name=l56 sig_type=std_logic lab=v13}
C {sg13g2_pr/rppd.sym} 1300 680 0 0 {name=RV13 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 650 0 0 {name=l57 sig_type=std_logic lab=v13}
C {devices/lab_pin.sym} 1300 710 0 0 {name=l58 sig_type=std_logic lab=v14}
C {sg13g2_pr/rppd.sym} 1560 680 0 0 {name=RV14 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 650 0 0 {name=l59 sig_type=std_logic lab=v14}
C {devices/lab_pin.sym} 1560 710 0 0 {name=l60 sig_type=std_logic lab=v15}
C {sg13g2_pr/rppd.sym} 1820 680 0 0 {name=RV15 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 650 0 0 {name=l61 sig_type=std_logic lab=v15}
C {devices/lab_pin.sym} 1820 710 0 0 {name=l62 sig_type=std_logic lab=v16}
C {sg13g2_pr/rppd.sym} 0 860 0 0 {name=RV16 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 830 0 0 {name=l63 sig_type=std_logic lab=v16}
C {devices/lab_pin.sym} 0 890 0 0 {name=l64 sig_type=std_logic lab=v17}
C {sg13g2_pr/rppd.sym} 260 860 0 0 {name=RV17 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 830 0 0 {name=l65 sig_type=std_logic lab=v17}
C {devices/lab_pin.sym} 260 890 0 0 {name=l66 sig_type=std_logic lab=v18}
C {sg13g2_pr/rppd.sym} 520 860 0 0 {name=RV18 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 830 0 0 {name=l67 sig_type=std_logic lab=v18}
C {devices/lab_pin.sym} 520 890 0 0 {name=l68 sig_type=std_logic lab=v19}
C {sg13g2_pr/rppd.sym} 780 860 0 0 {name=RV19 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 830 0 0 {name=l69 sig_type=std_logic lab=v19}
C {devices/lab_pin.sym} 780 890 0 0 {name=l70 sig_type=std_logic lab=v20}
C {sg13g2_pr/rppd.sym} 1040 860 0 0 {name=RV20 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l71 sig_type=std_logic lab=v20}
C {devices/lab_pin.sym} 1040 890 0 0 {name=l72 sig_type=std_logic lab=v21}
C {sg13g2_pr/rppd.sym} 1300 860 0 0 {name=RV21 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l73 sig_type=std_logic lab=v21}
C {devices/lab_pin.sym} 1300 890 0 0 {name=l74 sig_type=std_logic lab=v22}
C {sg13g2_pr/rppd.sym} 1560 860 0 0 {name=RV22 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 830 0 0 {name=l75 sig_type=std_logic lab=v22}
C {devices/lab_pin.sym} 1560 890 0 0 {name=l76 sig_type=std_logic lab=v23}
C {sg13g2_pr/rppd.sym} 1820 860 0 0 {name=RV23 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l77 sig_type=std_logic lab=v23}
C {devices/lab_pin.sym} 1820 890 0 0 {name=l78 sig_type=std_logic lab=v24}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RV24 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l79 sig_type=std_logic lab=v24}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l80 sig_type=std_logic lab=v25}
C {sg13g2_pr/rppd.sym} 260 1040 0 0 {name=RV25 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 1010 0 0 {name=l81 sig_type=std_logic lab=v25}
C {devices/lab_pin.sym} 260 1070 0 0 {name=l82 sig_type=std_logic lab=VSH}
C {sg13g2_pr/rppd.sym} 520 1040 0 0 {name=RV26 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l83 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l84 sig_type=std_logic lab=v27}
T {VSH = VDD * 10 / 36} 560 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 1040 0 0 {name=RV27 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 1010 0 0 {name=l85 sig_type=std_logic lab=v27}
C {devices/lab_pin.sym} 780 1070 0 0 {name=l86 sig_type=std_logic lab=v28}
C {sg13g2_pr/rppd.sym} 1040 1040 0 0 {name=RV28 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 1010 0 0 {name=l87 sig_type=std_logic lab=v28}
C {devices/lab_pin.sym} 1040 1070 0 0 {name=l88 sig_type=std_logic lab=v29}
C {sg13g2_pr/rppd.sym} 1300 1040 0 0 {name=RV29 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 1010 0 0 {name=l89 sig_type=std_logic lab=v29}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l90 sig_type=std_logic lab=v30}
C {sg13g2_pr/rppd.sym} 1560 1040 0 0 {name=RV30 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 1010 0 0 {name=l91 sig_type=std_logic lab=v30}
C {devices/lab_pin.sym} 1560 1070 0 0 {name=l92 sig_type=std_logic lab=VSM}
C {sg13g2_pr/rppd.sym} 1820 1040 0 0 {name=RV31 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l93 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l94 sig_type=std_logic lab=v32}
T {VSM = VDD * 5 / 36} 1860 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1220 0 0 {name=RV32 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l95 sig_type=std_logic lab=v32}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l96 sig_type=std_logic lab=v33}
C {sg13g2_pr/rppd.sym} 260 1220 0 0 {name=RV33 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 1190 0 0 {name=l97 sig_type=std_logic lab=v33}
C {devices/lab_pin.sym} 260 1250 0 0 {name=l98 sig_type=std_logic lab=v34}
C {sg13g2_pr/rppd.sym} 520 1220 0 0 {name=RV34 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 1190 0 0 {name=l99 sig_type=std_logic lab=v34}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l100 sig_type=std_logic lab=v35}
C {sg13g2_pr/rppd.sym} 780 1220 0 0 {name=RV35 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 1190 0 0 {name=l101 sig_type=std_logic lab=v35}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {Low-impedance levels} 0 1360 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=MFT l=0.13e-6 w=20e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l104 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l105 sig_type=std_logic lab=ftop}
C {devices/lab_pin.sym} 20 1460 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {off in power-down, 0.3% of the top leg} 40 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1460 0 0 {name=MFB l=0.13e-6 w=20e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1430 0 0 {name=l107 sig_type=std_logic lab=fbot}
C {devices/lab_pin.sym} 240 1460 0 0 {name=l108 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 280 1490 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1460 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {off in power-down, 0.6% of the bottom leg} 300 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 1460 0 0 {name=RF0 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l111 sig_type=std_logic lab=ftop}
C {devices/lab_pin.sym} 520 1490 0 0 {name=l112 sig_type=std_logic lab=f1}
T {833 ohm unit, 40 uA, 6 kohm at VSH} 560 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 1460 0 0 {name=RF1 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l113 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 780 1490 0 0 {name=l114 sig_type=std_logic lab=f2}
C {sg13g2_pr/rppd.sym} 1040 1460 0 0 {name=RF2 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l115 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1040 1490 0 0 {name=l116 sig_type=std_logic lab=f3}
C {sg13g2_pr/rppd.sym} 1300 1460 0 0 {name=RF3 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l117 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 1300 1490 0 0 {name=l118 sig_type=std_logic lab=f4}
C {sg13g2_pr/rppd.sym} 1560 1460 0 0 {name=RF4 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 1430 0 0 {name=l119 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 1560 1490 0 0 {name=l120 sig_type=std_logic lab=f5}
C {sg13g2_pr/rppd.sym} 1820 1460 0 0 {name=RF5 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l121 sig_type=std_logic lab=f5}
C {devices/lab_pin.sym} 1820 1490 0 0 {name=l122 sig_type=std_logic lab=f6}
C {sg13g2_pr/rppd.sym} 0 1640 0 0 {name=RF6 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1610 0 0 {name=l123 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l124 sig_type=std_logic lab=f7}
C {sg13g2_pr/rppd.sym} 260 1640 0 0 {name=RF7 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 1610 0 0 {name=l125 sig_type=std_logic lab=f7}
C {devices/lab_pin.sym} 260 1670 0 0 {name=l126 sig_type=std_logic lab=f8}
C {sg13g2_pr/rppd.sym} 520 1640 0 0 {name=RF8 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 1610 0 0 {name=l127 sig_type=std_logic lab=f8}
C {devices/lab_pin.sym} 520 1670 0 0 {name=l128 sig_type=std_logic lab=f9}
C {sg13g2_pr/rppd.sym} 780 1640 0 0 {name=RF9 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 1610 0 0 {name=l129 sig_type=std_logic lab=f9}
C {devices/lab_pin.sym} 780 1670 0 0 {name=l130 sig_type=std_logic lab=f10}
C {sg13g2_pr/rppd.sym} 1040 1640 0 0 {name=RF10 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 1610 0 0 {name=l131 sig_type=std_logic lab=f10}
C {devices/lab_pin.sym} 1040 1670 0 0 {name=l132 sig_type=std_logic lab=f11}
C {sg13g2_pr/rppd.sym} 1300 1640 0 0 {name=RF11 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 1610 0 0 {name=l133 sig_type=std_logic lab=f11}
C {devices/lab_pin.sym} 1300 1670 0 0 {name=l134 sig_type=std_logic lab=f12}
C {sg13g2_pr/rppd.sym} 1560 1640 0 0 {name=RF12 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 1610 0 0 {name=l135 sig_type=std_logic lab=f12}
C {devices/lab_pin.sym} 1560 1670 0 0 {name=l136 sig_type=std_logic lab=f13}
C {sg13g2_pr/rppd.sym} 1820 1640 0 0 {name=RF13 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 1610 0 0 {name=l137 sig_type=std_logic lab=f13}
C {devices/lab_pin.sym} 1820 1670 0 0 {name=l138 sig_type=std_logic lab=f14}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RF14 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l139 sig_type=std_logic lab=f14}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l140 sig_type=std_logic lab=f15}
C {sg13g2_pr/rppd.sym} 260 1820 0 0 {name=RF15 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 1790 0 0 {name=l141 sig_type=std_logic lab=f15}
C {devices/lab_pin.sym} 260 1850 0 0 {name=l142 sig_type=std_logic lab=f16}
C {sg13g2_pr/rppd.sym} 520 1820 0 0 {name=RF16 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l143 sig_type=std_logic lab=f16}
C {devices/lab_pin.sym} 520 1850 0 0 {name=l144 sig_type=std_logic lab=f17}
C {sg13g2_pr/rppd.sym} 780 1820 0 0 {name=RF17 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 1790 0 0 {name=l145 sig_type=std_logic lab=f17}
C {devices/lab_pin.sym} 780 1850 0 0 {name=l146 sig_type=std_logic lab=f18}
C {sg13g2_pr/rppd.sym} 1040 1820 0 0 {name=RF18 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 1790 0 0 {name=l147 sig_type=std_logic lab=f18}
C {devices/lab_pin.sym} 1040 1850 0 0 {name=l148 sig_type=std_logic lab=f19}
C {sg13g2_pr/rppd.sym} 1300 1820 0 0 {name=RF19 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 1790 0 0 {name=l149 sig_type=std_logic lab=f19}
C {devices/lab_pin.sym} 1300 1850 0 0 {name=l150 sig_type=std_logic lab=f20}
C {sg13g2_pr/rppd.sym} 1560 1820 0 0 {name=RF20 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 1790 0 0 {name=l151 sig_type=std_logic lab=f20}
C {devices/lab_pin.sym} 1560 1850 0 0 {name=l152 sig_type=std_logic lab=f21}
C {sg13g2_pr/rppd.sym} 1820 1820 0 0 {name=RF21 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l153 sig_type=std_logic lab=f21}
C {devices/lab_pin.sym} 1820 1850 0 0 {name=l154 sig_type=std_logic lab=f22}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RF22 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l155 sig_type=std_logic lab=f22}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l156 sig_type=std_logic lab=f23}
C {sg13g2_pr/rppd.sym} 260 2000 0 0 {name=RF23 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 1970 0 0 {name=l157 sig_type=std_logic lab=f23}
C {devices/lab_pin.sym} 260 2030 0 0 {name=l158 sig_type=std_logic lab=f24}
C {sg13g2_pr/rppd.sym} 520 2000 0 0 {name=RF24 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 1970 0 0 {name=l159 sig_type=std_logic lab=f24}
C {devices/lab_pin.sym} 520 2030 0 0 {name=l160 sig_type=std_logic lab=f25}
C {sg13g2_pr/rppd.sym} 780 2000 0 0 {name=RF25 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 1970 0 0 {name=l161 sig_type=std_logic lab=f25}
C {devices/lab_pin.sym} 780 2030 0 0 {name=l162 sig_type=std_logic lab=VSH}
C {sg13g2_pr/rppd.sym} 1040 2000 0 0 {name=RF26 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 1970 0 0 {name=l163 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 1040 2030 0 0 {name=l164 sig_type=std_logic lab=f27}
T {same tap as the 33 kohm string} 1080 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 2000 0 0 {name=RF27 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 1970 0 0 {name=l165 sig_type=std_logic lab=f27}
C {devices/lab_pin.sym} 1300 2030 0 0 {name=l166 sig_type=std_logic lab=f28}
C {sg13g2_pr/rppd.sym} 1560 2000 0 0 {name=RF28 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 1970 0 0 {name=l167 sig_type=std_logic lab=f28}
C {devices/lab_pin.sym} 1560 2030 0 0 {name=l168 sig_type=std_logic lab=f29}
C {sg13g2_pr/rppd.sym} 1820 2000 0 0 {name=RF29 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l169 sig_type=std_logic lab=f29}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l170 sig_type=std_logic lab=f30}
C {sg13g2_pr/rppd.sym} 0 2180 0 0 {name=RF30 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2150 0 0 {name=l171 sig_type=std_logic lab=f30}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l172 sig_type=std_logic lab=VSM}
C {sg13g2_pr/rppd.sym} 260 2180 0 0 {name=RF31 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 2150 0 0 {name=l173 sig_type=std_logic lab=VSM}
C {devices/lab_pin.sym} 260 2210 0 0 {name=l174 sig_type=std_logic lab=f32}
C {sg13g2_pr/rppd.sym} 520 2180 0 0 {name=RF32 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 2150 0 0 {name=l175 sig_type=std_logic lab=f32}
C {devices/lab_pin.sym} 520 2210 0 0 {name=l176 sig_type=std_logic lab=f33}
C {sg13g2_pr/rppd.sym} 780 2180 0 0 {name=RF33 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 2150 0 0 {name=l177 sig_type=std_logic lab=f33}
C {devices/lab_pin.sym} 780 2210 0 0 {name=l178 sig_type=std_logic lab=f34}
C {sg13g2_pr/rppd.sym} 1040 2180 0 0 {name=RF34 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 2150 0 0 {name=l179 sig_type=std_logic lab=f34}
C {devices/lab_pin.sym} 1040 2210 0 0 {name=l180 sig_type=std_logic lab=f35}
C {sg13g2_pr/rppd.sym} 1300 2180 0 0 {name=RF35 w=2e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 2150 0 0 {name=l181 sig_type=std_logic lab=f35}
C {devices/lab_pin.sym} 1300 2210 0 0 {name=l182 sig_type=std_logic lab=fbot}
T {Start-up} 0 2320 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=MS1 l=10e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l184 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l185 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l186 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA} 40 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2420 0 0 {name=MS2 l=1e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2390 0 0 {name=l187 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 240 2420 0 0 {name=l188 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 280 2450 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2420 0 0 {name=l190 sig_type=std_logic lab=VSS}
T {ends the kick once ng is up} 300 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2420 0 0 {name=MS3 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2390 0 0 {name=l191 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 500 2420 0 0 {name=l192 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 540 2450 0 0 {name=l193 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 540 2420 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {kick current from pg into ng} 560 2460 0 0 0.15 0.15 {}
T {Power-down} 0 2560 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2660 0 0 {name=MQ1 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2660 0 0 {name=l196 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 20 2690 0 0 {name=l197 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 2660 0 0 {name=l198 sig_type=std_logic lab=VDD}
T {PMOS off} 40 2700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2660 0 0 {name=MQ2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2630 0 0 {name=l199 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 240 2660 0 0 {name=l200 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 280 2690 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2660 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {NMOS off} 300 2700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2660 0 0 {name=MQ3 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2630 0 0 {name=l203 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 500 2660 0 0 {name=l204 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 540 2690 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 2660 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {holds MS3 off} 560 2700 0 0 0.15 0.15 {}
T {Generated by xschem/gen/make_bias.py; edit the generator, not this file} -400 -300 0 0 0.30 0.30 {}
