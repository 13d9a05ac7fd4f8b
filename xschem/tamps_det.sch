v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -420 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -420 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -360 100 0 0 {name=p3 lab=PD}
C {ipin.sym} -360 -250 0 0 {name=p4 lab=PDB}
C {ipin.sym} -360 0 0 0 {name=p5 lab=IB}
C {ipin.sym} 760 -200 0 0 {name=p6 lab=RF}
C {opin.sym} 2200 60 0 0 {name=p7 lab=VDET}
T {tamps_det: square-law detector on RFOUT} -420 -600 0 0 0.5 0.5 {}
T {M2 and M4 feed 2.5 uA into the replica M5, whose gate voltage biases M6 through R1. M6 rectifies the RF tap through C1.} -420 -530 0 0 0.3 0.3 {}
T {M7 mirrors the M6 current x2 into R2, C2 filters it and R3 isolates VDET. PD = 1 turns IB off, PDB pulls pg and mir to VDD.} -420 -490 0 0 0.3 0.3 {}
N -420 -400 2280 -400 {lab=VDD}
N -420 300 2280 300 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M1 l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N -360 100 -220 100 {lab=PD}
N -180 70 -180 0 {lab=IB}
N -180 130 -180 300 {lab=VSS}
N -180 100 -120 100 {lab=VSS}
N -120 100 -120 300 {lab=VSS}
T {PD off} -110 160 0 0 0.2 0.2 {}

N -360 0 -180 0 {lab=IB}
N -180 0 20 0 {lab=IB}
N 20 0 60 0 {lab=IB}
N 60 0 260 0 {lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 100 0 0 {name=M0 l=1u w=4u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 60 70 60 0 {lab=IB}
N 20 100 20 0 {lab=IB}
N 60 130 60 300 {lab=VSS}
N 60 100 120 100 {lab=VSS}
N 120 100 120 300 {lab=VSS}
T {IB diode,
10 uA} 130 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 100 0 0 {name=M2 l=1u w=1u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 260 0 260 100 {lab=IB}
N 300 130 300 300 {lab=VSS}
N 300 100 360 100 {lab=VSS}
N 360 100 360 300 {lab=VSS}
T {2.5 uA,
1/4 of M0} 370 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 280 -250 0 0 {name=M3 l=1u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
N 300 -280 300 -400 {lab=VDD}
N 300 -250 360 -250 {lab=VDD}
N 360 -250 360 -400 {lab=VDD}
N 300 -220 300 -150 {lab=pg}
N 300 -150 300 -120 {lab=pg}
N 300 -120 300 70 {lab=pg}
N 260 -250 240 -250 {lab=pg}
N 240 -250 240 -150 {lab=pg}
N 240 -150 300 -150 {lab=pg}
C {lab_wire.sym} 420 -120 0 0 {name=l_pg lab=pg}
T {mirror diode} 370 -380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 40 -250 0 0 {name=M10 l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
N -360 -250 20 -250 {lab=PDB}
N 60 -280 60 -400 {lab=VDD}
N 60 -250 120 -250 {lab=VDD}
N 120 -250 120 -400 {lab=VDD}
N 60 -220 60 -150 {lab=pg}
N 60 -150 240 -150 {lab=pg}
T {PD off} 130 -380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 520 -250 0 0 {name=M4 l=1u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
N 300 -120 500 -120 {lab=pg}
N 500 -120 500 -250 {lab=pg}
N 540 -280 540 -400 {lab=VDD}
N 540 -250 600 -250 {lab=VDD}
N 600 -250 600 -400 {lab=VDD}
N 540 -220 540 -100 {lab=ref}
N 540 -100 540 40 {lab=ref}
N 540 40 540 70 {lab=ref}
T {replica feed,
2.5 uA} 610 -380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M5 l=0.13u w=2u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 500 100 500 40 {lab=ref}
N 500 40 540 40 {lab=ref}
N 540 130 540 300 {lab=VSS}
N 540 100 600 100 {lab=VSS}
N 600 100 600 300 {lab=VSS}
T {replica of M6,
sets its gate
near threshold} 610 160 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 700 -40 0 1 {name=R1 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=50k}
N 540 -100 700 -100 {lab=ref}
N 700 -100 700 -70 {lab=ref}
N 700 -10 700 0 {lab=gate}
C {lab_wire.sym} 640 -100 0 0 {name=l_ref lab=ref}
T {50 kohm, 75x the
tap reactance} 580 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 820 -70 0 0 {name=C1 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
N 760 -200 820 -200 {lab=RF}
N 820 -200 820 -100 {lab=RF}
N 820 -40 820 0 {lab=gate}
T {10.6 fF tap on RFOUT} 835 -170 0 0 0.2 0.2 {}

N 700 0 760 0 {lab=gate}
N 760 0 820 0 {lab=gate}
N 820 0 1140 0 {lab=gate}
N 1140 0 1140 100 {lab=gate}
N 1140 100 1160 100 {lab=gate}
C {lab_wire.sym} 960 0 0 0 {name=l_gate lab=gate}
C {capa.sym} 760 130 0 0 {name=C3 value=1f m=1}
N 760 0 760 100 {lab=gate}
N 760 160 760 300 {lab=VSS}
T {estimated
wire load} 775 200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=M11 l=0.13u w=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 940 -250 0 0 {name=l_pdb lab=PDB}
N 940 -250 980 -250 {lab=PDB}
N 1020 -280 1020 -400 {lab=VDD}
N 1020 -250 1080 -250 {lab=VDD}
N 1080 -250 1080 -400 {lab=VDD}
N 1020 -220 1020 -150 {lab=mir}
N 1020 -150 1140 -150 {lab=mir}
T {PD off} 1090 -380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -250 0 0 {name=M7 l=0.5u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
N 1200 -280 1200 -400 {lab=VDD}
N 1200 -250 1260 -250 {lab=VDD}
N 1260 -250 1260 -400 {lab=VDD}
N 1160 -250 1140 -250 {lab=mir}
N 1140 -250 1140 -150 {lab=mir}
N 1140 -150 1200 -150 {lab=mir}
N 1200 -220 1200 -150 {lab=mir}
N 1200 -150 1200 -120 {lab=mir}
N 1200 -120 1200 70 {lab=mir}
C {lab_wire.sym} 1260 -120 0 0 {name=l_mir lab=mir}
T {mirror
diode} 1270 -380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1180 100 0 0 {name=M6 l=0.13u w=2u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 1200 130 1200 300 {lab=VSS}
N 1200 100 1260 100 {lab=VSS}
N 1260 100 1260 300 {lab=VSS}
T {square-law
device} 1270 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -250 0 0 {name=M8[1:0] l=0.5u w=4u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
N 1200 -120 1300 -120 {lab=mir}
N 1300 -120 1300 -250 {lab=mir}
N 1300 -250 1340 -250 {lab=mir}
N 1380 -280 1380 -400 {lab=VDD}
N 1380 -250 1440 -250 {lab=VDD}
N 1440 -250 1440 -400 {lab=VDD}
N 1380 -220 1380 -50 {lab=out}
T {x2 into R2} 1450 -380 0 0 0.2 0.2 {}

N 1380 -50 1500 -50 {lab=out}
N 1500 -50 1720 -50 {lab=out}
N 1720 -50 1840 -50 {lab=out}
C {lab_wire.sym} 1620 -50 0 0 {name=l_out lab=out}
C {sg13g2_pr/rppd.sym} 1500 50 0 0 {name=R2 w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=30k}
N 1500 -50 1500 20 {lab=out}
N 1500 80 1500 300 {lab=VSS}
T {30 kohm, about
0.2 V at rest} 1515 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1720 50 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
N 1720 -50 1720 20 {lab=out}
N 1720 80 1720 300 {lab=VSS}
T {low-pass} 1735 130 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1840 0 0 0 {name=R3 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=10k}
N 1840 -50 1840 -30 {lab=out}
N 1840 30 1840 60 {lab=VDET}
N 1840 60 2040 60 {lab=VDET}
N 2040 60 2200 60 {lab=VDET}
T {isolates the pin} 1855 -90 0 0 0.2 0.2 {}
C {capa.sym} 2040 130 0 0 {name=C4 value=3f m=1}
N 2040 60 2040 100 {lab=VDET}
N 2040 160 2040 300 {lab=VSS}
T {estimated
wire load} 2055 200 0 0 0.2 0.2 {}
