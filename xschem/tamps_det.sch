v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p_PD lab=PD}
C {iopin.sym} -400 120 0 0 {name=p_PDB lab=PDB}
C {iopin.sym} -400 160 0 0 {name=p_IB lab=IB}
C {iopin.sym} -400 200 0 0 {name=p_RF lab=RF}
C {iopin.sym} -400 240 0 0 {name=p_VDET lab=VDET}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=4u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IB diode, 10 uA} 60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M1 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {PD off} 60 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=1u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {2.5 uA} 260 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M3 l=1u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l15 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M4 l=1u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l19 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {replica feed} 460 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M5 l=0.13u w=2u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {replica of M6 sets its gate near threshold} 460 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R1 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l25 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l26 sig_type=std_logic lab=gate}
T {50 kohm, 75x the tap reactance} 660 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C1 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 0 {name=l27 sig_type=std_logic lab=RF}
C {devices/lab_pin.sym} 600 130 0 0 {name=l28 sig_type=std_logic lab=gate}
T {10.6 fF tap on RFOUT} 660 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M6 l=0.13u w=2u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l29 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {square-law device} 860 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M7 l=0.5u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l34 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l35 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M8 l=0.5u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l38 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l39 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {x2 into R2} 1060 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M9 l=0.5u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l42 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M10 l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l46 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l47 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {PD off} 260 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M11 l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l50 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l51 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l53 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {30 kohm, about 0.2 V at rest} 1260 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1350 0 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -30 0 0 {name=l55 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1350 30 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {low-pass} 1410 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l58 sig_type=std_logic lab=VDET}
T {10 kohm} 1560 -20 0 0 0.15 0.15 {}
C {devices/capa.sym} 1650 0 0 0 {name=C3 value=1f m=1}
C {devices/lab_pin.sym} 1650 -30 0 0 {name=l59 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1650 30 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {estimated wire load} 1710 -20 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 0 0 0 {name=C4 value=3f m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l61 sig_type=std_logic lab=VDET}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {estimated wire load} 1860 -20 0 0 0.15 0.15 {}
T {Generated by xschem/gen/make_line.py; edit the generator, not this file} -400 -300 0 0 0.30 0.30 {}
