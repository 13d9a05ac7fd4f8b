v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias block} -100 -190 0 0 0.6 0.6 {}
T {Start-up} 40 -80 0 0 0.4 0.4 {}
T {Constant-gm core} 560 -80 0 0 0.4 0.4 {}
T {Outputs} 1120 -80 0 0 0.4 0.4 {}
T {Varactor bias levels} -100 740 0 0 0.4 0.4 {}
C {iopin.sym} -100 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 640 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 220 0 0 {name=p3 lab=PD}
C {ipin.sym} -100 260 0 0 {name=p4 lab=PDB}
C {opin.sym} 1600 340 0 0 {name=p5 lab=IB_BUF}
C {opin.sym} 1600 300 0 0 {name=p6 lab=IB_DET}
C {opin.sym} 1600 260 0 0 {name=p7 lab=IB_ATEST}
C {opin.sym} 1700 1040 0 0 {name=p8 lab=VSH}
C {opin.sym} 1700 1080 0 0 {name=p9 lab=VSM}
C {opin.sym} 1700 1120 0 0 {name=p10 lab=VSL}
C {opin.sym} 1600 530 0 0 {name=p11 lab=STARTUP}
N -100 0 1600 0 {lab=VDD}
N -100 640 1600 640 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 120 0 0 {name=MS1 l=5e-6 w=0.15e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up,
under 1 uA} 130 164 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 120 0 0 {name=l1 lab=PD}
N 120 90 120 0 {lab=VDD}
N 120 120 120 90 {lab=VDD}
N 120 150 120 410 {lab=kick}
N 120 280 380 280 {lab=kick}
C {devices/lab_wire.sym} 200 280 0 0 {name=l2 lab=kick}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MS2 l=4e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, so the kick
lasts until ng is
near its final value} 130 484 0 0 0.2 0.2 {}
N 80 440 40 440 {lab=ng}
C {devices/lab_pin.sym} 40 440 0 0 {name=l3 lab=ng}
N 120 440 120 470 {lab=VSS}
N 120 470 120 640 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MQ3 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds MS3 off} 290 484 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 440 0 0 {name=l4 lab=PD}
N 280 410 280 280 {lab=kick}
N 280 440 280 470 {lab=VSS}
N 280 470 280 640 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=MS3 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick current
from pg into ng} 430 324 0 0 0.2 0.2 {}
N 420 250 420 190 {lab=pg}
N 420 310 420 320 {lab=ng}
N 420 320 620 320 {lab=ng}
N 420 280 430 280 {lab=VSS}
N 430 280 430 240 {lab=VSS}
C {devices/lab_pin.sym} 430 240 0 1 {name=l5 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 420 560 0 0 {name=MQ2 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS off} 330 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 560 0 0 {name=l6 lab=PD}
N 440 530 440 390 {lab=ng}
N 440 390 620 390 {lab=ng}
N 440 560 440 590 {lab=VSS}
N 440 590 440 640 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 640 120 0 1 {name=MP1 l=1e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 um L for
supply rejection} 500 164 0 0 0.2 0.2 {}
N 620 90 620 0 {lab=VDD}
N 620 120 620 90 {lab=VDD}
N 620 150 620 410 {lab=ng}
C {devices/lab_wire.sym} 620 260 0 0 {name=l7 lab=ng}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=MP2 l=1e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to MP1} 830 164 0 0 0.2 0.2 {}
N 820 90 820 0 {lab=VDD}
N 820 120 820 90 {lab=VDD}
N 660 120 780 120 {lab=pg}
N 720 120 720 190 {lab=pg}
N 820 150 820 190 {lab=pg}
N 820 190 820 410 {lab=pg}
N 420 190 1420 190 {lab=pg}
C {devices/lab_wire.sym} 900 190 0 0 {name=l8 lab=pg}

C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 1 {name=MN1 l=2e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit device} 650 520 0 0 0.2 0.2 {}
N 620 440 620 470 {lab=VSS}
N 620 470 620 640 {lab=VSS}
N 660 440 780 440 {lab=ng}
N 700 440 700 360 {lab=ng}
N 700 360 620 360 {lab=ng}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=MN2 l=2e-6 w=16e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {eight units} 830 484 0 0 0.2 0.2 {}
N 820 440 830 440 {lab=VSS}
N 830 440 830 400 {lab=VSS}
C {devices/lab_pin.sym} 830 400 0 1 {name=l9 lab=VSS}
N 820 470 820 510 {lab=rs}
C {devices/lab_wire.sym} 820 490 0 0 {name=l10 lab=rs}

C {sg13g2_pr/rppd.sym} 820 540 0 0 {name=RS w=1e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=15.6k}
T {sets 10 uA} 900 580 0 0 0.2 0.2 {}
N 820 570 820 640 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 960 120 0 0 {name=MQ1 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS off} 990 164 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 120 0 0 {name=l11 lab=PDB}
N 980 90 980 0 {lab=VDD}
N 980 120 980 90 {lab=VDD}
N 980 150 980 190 {lab=pg}

C {sg13g2_pr/sg13_lv_pmos.sym} 1120 120 0 0 {name=MPB l=1e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 120 0 0 {name=MPD l=1e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 120 0 0 {name=MPA l=1e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copies of MP2, 10 uA each} 1150 390 0 0 0.2 0.2 {}
N 1100 120 1100 190 {lab=pg}
N 1260 120 1260 190 {lab=pg}
N 1420 120 1420 190 {lab=pg}
N 1140 90 1140 0 {lab=VDD}
N 1140 120 1140 90 {lab=VDD}
N 1300 90 1300 0 {lab=VDD}
N 1300 120 1300 90 {lab=VDD}
N 1460 90 1460 0 {lab=VDD}
N 1460 120 1460 90 {lab=VDD}
N 1140 150 1140 340 {lab=IB_BUF}
N 1140 340 1600 340 {lab=IB_BUF}
N 1300 150 1300 300 {lab=IB_DET}
N 1300 300 1600 300 {lab=IB_DET}
N 1460 150 1460 260 {lab=IB_ATEST}
N 1460 260 1600 260 {lab=IB_ATEST}

N -100 820 1600 820 {lab=VDD}
N -100 1320 1600 1320 {lab=VSS}
C {devices/lab_pin.sym} -100 820 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} -100 1320 0 0 {name=l13 lab=VSS}

C {sg13g2_pr/rppd.sym} 200 1070 0 0 {name=RV[0:35] w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=33.0k}
T {36 units of 33 kohm, 1 uA in all.
VSH = VDD / 3, VSM = 2 VDD / 9, VSL = VDD / 9.
Always on, so that the three levels
hold through power-down.} 220 1170 0 0 0.2 0.2 {}
N 200 1040 200 1000 {lab=VDD,v[1:23],VSH,v[25:27],VSM,v[29:31],VSL,v[33:35]}
C {devices/lab_pin.sym} 200 1000 0 1 {name=l14 lab=VDD,v[1:23],VSH,v[25:27],VSM,v[29:31],VSL,v[33:35]}
N 200 1100 200 1140 {lab=v[1:23],VSH,v[25:27],VSM,v[29:31],VSL,v[33:35],VSS}
C {devices/lab_pin.sym} 200 1140 0 1 {name=l15 lab=v[1:23],VSH,v[25:27],VSM,v[29:31],VSL,v[33:35],VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 980 900 0 0 {name=MFT l=0.13e-6 w=20e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off in power-down,
about 1% of the top leg} 1140 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 900 0 0 {name=l18 lab=PD}
N 1000 870 1000 820 {lab=VDD}
N 1000 900 1000 870 {lab=VDD}
N 1000 930 1000 950 {lab=ftop}
C {devices/lab_pin.sym} 1000 950 0 1 {name=l19 lab=ftop}

C {sg13g2_pr/rppd.sym} 1000 1070 0 0 {name=RF[0:35] w=4e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=420}
T {Same taps at 15 kohm in all, 3.3 kohm at VSH.
A code step couples the varactors' gate
charge into the levels' bypass, and only a
source of a few kohm brings them back to
within 2 mV in 250 ns at slow_cold.} 1140 1040 0 0 0.2 0.2 {}
N 1000 1040 1000 1000 {lab=ftop,f[1:23],VSH,f[25:27],VSM,f[29:31],VSL,f[33:35]}
C {devices/lab_pin.sym} 1000 1000 0 1 {name=l20 lab=ftop,f[1:23],VSH,f[25:27],VSM,f[29:31],VSL,f[33:35]}
N 1000 1100 1000 1140 {lab=f[1:23],VSH,f[25:27],VSM,f[29:31],VSL,f[33:35],fbot}
C {devices/lab_pin.sym} 1000 1140 0 1 {name=l21 lab=f[1:23],VSH,f[25:27],VSM,f[29:31],VSL,f[33:35],fbot}

C {sg13g2_pr/sg13_lv_nmos.sym} 980 1240 0 0 {name=MFB l=0.13e-6 w=20e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down,
2% of the VSL leg} 1140 1230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1240 0 0 {name=l22 lab=PDB}
N 1000 1210 1000 1190 {lab=fbot}
C {devices/lab_pin.sym} 1000 1190 0 1 {name=l23 lab=fbot}
N 1000 1270 1000 1320 {lab=VSS}
N 1000 1240 1000 1270 {lab=VSS}

T {Start-up flag} 1120 420 0 0 0.4 0.4 {}
T {Two small inverters, so that the kick node carries one
small gate and the test sequencer a clean reset.} 1120 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1140 530 0 0 {name=l40 lab=kick}
N 1140 530 1160 530 {lab=kick}
N 1160 480 1160 580 {lab=kick}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 480 0 0 {name=MK1 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l41 lab=VDD}
N 1200 480 1200 450 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 580 0 0 {name=MK2 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 610 0 1 {name=l42 lab=VSS}
N 1200 580 1200 610 {lab=VSS}
N 1200 510 1200 550 {lab=startb}
N 1200 530 1360 530 {lab=startb}
C {devices/lab_wire.sym} 1280 530 0 0 {name=l45 lab=startb}
N 1360 480 1360 580 {lab=startb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 480 0 0 {name=MK3 l=0.13e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l43 lab=VDD}
N 1400 480 1400 450 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 580 0 0 {name=MK4 l=0.13e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 610 0 1 {name=l44 lab=VSS}
N 1400 580 1400 610 {lab=VSS}
N 1400 510 1400 550 {lab=STARTUP}
N 1400 530 1600 530 {lab=STARTUP}
