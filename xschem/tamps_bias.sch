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
T {Raised varactor level} 0 400 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MV l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l32 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 530 0 0 {name=l33 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 20 500 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {divider off in power-down} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 500 0 0 {name=RV1 w=0.5e-6 l=808e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 470 0 0 {name=l35 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 260 530 0 0 {name=l36 sig_type=std_logic lab=VSH}
T {420 kohm} 300 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 500 0 0 {name=RV2 w=0.5e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 470 0 0 {name=l37 sig_type=std_logic lab=VSH}
C {devices/lab_pin.sym} 520 530 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {VSH = VDD / 8, 2.5 uA} 560 540 0 0 0.15 0.15 {}
T {Start-up} 0 640 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=MS1 l=10e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 710 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 740 0 0 {name=l40 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 770 0 0 {name=l41 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 20 740 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA} 40 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 740 0 0 {name=MS2 l=1e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 710 0 0 {name=l43 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 240 740 0 0 {name=l44 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 280 770 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 740 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {ends the kick once ng is up} 300 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 740 0 0 {name=MS3 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 710 0 0 {name=l47 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 500 740 0 0 {name=l48 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 540 770 0 0 {name=l49 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 540 740 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {kick current from pg into ng} 560 780 0 0 0.15 0.15 {}
T {Power-down} 0 880 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=MQ1 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 980 0 0 {name=l52 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l53 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 980 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {PMOS off} 40 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 980 0 0 {name=MQ2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 950 0 0 {name=l55 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 240 980 0 0 {name=l56 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 280 1010 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 980 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {NMOS off} 300 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 980 0 0 {name=MQ3 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 950 0 0 {name=l59 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 500 980 0 0 {name=l60 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 980 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {holds MS3 off} 560 1020 0 0 0.15 0.15 {}
T {Generated by xschem/gen/make_bias.py; edit the generator, not this file} -300 740 0 0 0.30 0.30 {}
