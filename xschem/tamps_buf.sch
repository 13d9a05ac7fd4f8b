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
C {ipin.sym} -300 160 0 0 {name=p_IB lab=IB}
C {ipin.sym} -300 200 0 0 {name=p_VDAC lab=VDAC}
C {opin.sym} -300 240 0 0 {name=p_VCTL lab=VCTL}
T {Bias} 0 -80 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MB l=1e-6 w=10e-6 ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 20 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 20 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {ten 1 um units} 40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 20 0 0 {name=MF l=1e-6 w=8e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -10 0 0 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 240 20 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 280 50 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 20 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {eight units, drain sits higher than MB} 300 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 20 0 0 {name=MPF l=0.5e-6 w=4e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -10 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 20 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 50 0 0 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 20 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {two 5 uA units, short L keeps pb fast on wake} 560 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 20 0 0 {name=MPT l=0.5e-6 w=6e-6 ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 20 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 800 50 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 20 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {tail 15 uA} 820 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 20 0 0 {name=MS l=1e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -10 0 0 {name=l17 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l18 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 20 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {replica sink 1 uA} 1080 60 0 0 0.15 0.15 {}
T {Input stage} 0 160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M1 l=0.5e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=VDAC}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {weak inversion down to 0.05 V input} 40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=M2 l=0.5e-6 w=8e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 260 0 0 {name=l26 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 280 290 0 0 {name=l27 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 280 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {matches M1} 300 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M3 l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l29 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 500 260 0 0 {name=l30 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 540 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {low Vgs keeps M1 and M2 saturated} 560 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=M4 l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l33 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 760 260 0 0 {name=l34 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 800 290 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {matches M3} 820 300 0 0 0.15 0.15 {}
T {Output stage} 0 400 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M5 l=0.5e-6 w=24e-6 ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l37 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 20 530 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {density of M3 at 90 uA} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=MPL l=0.5e-6 w=28e-6 ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 470 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 500 0 0 {name=l42 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 280 530 0 0 {name=l43 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 280 500 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {sets the rising slew, 85 uA} 300 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 500 0 0 {name=RZ w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 470 0 0 {name=l45 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 520 530 0 0 {name=l46 sig_type=std_logic lab=cz}
T {zero near the load pole} 560 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 500 0 0 {name=CC model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 470 0 0 {name=l47 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 780 530 0 0 {name=l48 sig_type=std_logic lab=cz}
T {Miller capacitor, about 0.4 pF} 820 540 0 0 0.15 0.15 {}
T {Replica feedback} 0 640 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MR l=0.19e-6 w=40e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 710 0 0 {name=l49 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} -20 740 0 0 {name=l50 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 20 770 0 0 {name=l51 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 20 740 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {varactor L, low density puts code 0 at the C(V) onset} 40 780 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 740 0 0 {name=RD1 w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 710 0 0 {name=l53 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 260 770 0 0 {name=l54 sig_type=std_logic lab=fb}
T {50 kohm} 300 780 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 740 0 0 {name=RD2 w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 710 0 0 {name=l55 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 520 770 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {matches RD1} 560 780 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 740 0 0 {name=RL w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 710 0 0 {name=l57 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 780 770 0 0 {name=l58 sig_type=std_logic lab=fbg}
T {loop-gain testbench breaks the loop here} 820 780 0 0 0.15 0.15 {}
T {Power-down} 0 880 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MQ1 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l59 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 980 0 0 {name=l60 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 980 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {mirror off} 40 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 980 0 0 {name=MQ2 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 950 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 980 0 0 {name=l64 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 280 1010 0 0 {name=l65 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 280 980 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {PMOS bias off} 300 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 980 0 0 {name=MQ3 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 950 0 0 {name=l67 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 500 980 0 0 {name=l68 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 980 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {M5 off} 560 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 980 0 0 {name=MQ5 l=0.5e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 950 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 980 0 0 {name=l72 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 800 1010 0 0 {name=l73 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 800 980 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {cuts replica leakage in power-down} 820 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 980 0 0 {name=MQ4 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l75 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l76 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {VCTL clamp} 1080 1020 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 980 0 0 {name=CW1 m=1 value=20f footprint=1206 device=capacitor}
C {devices/lab_pin.sym} 1300 950 0 0 {name=l79 sig_type=std_logic lab=VCTL}
C {devices/lab_pin.sym} 1300 1010 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {estimated wire load} 1340 1020 0 0 0.15 0.15 {}
T {Generated by xschem/gen/make_buf.py; edit the generator, not this file} -400 -300 0 0 0.30 0.30 {}
