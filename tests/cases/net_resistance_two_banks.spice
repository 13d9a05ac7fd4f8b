* two banks of one VSS finger each, with a known resistor network
.subckt tamps_var N0 N1 VCTL VSH VSM VSL VSS
X1 VSS__label1xt1 N0__label2xt1 VSS__label1xt2 VSS__label1xt3 sg13_lv_nmos w=2u l=0.19u rfmode=1
X2 sl0__label3xt1 VSS__label1xt4 cap_cmim l=20.6u w=3.8u
X3 VSS__label1xt5 N1__label4xt1 VSS__label1xt6 VSS__label1xt7 sg13_lv_nmos w=2u l=0.19u rfmode=1
X4 sh1__label5xt1 VSS__label1xt8 cap_cmim l=20.6u w=8.4u
Rw1 VSS VSS__label1xt1 2
Rw2 VSS VSS__label1xt2 2
Rw3 VSS VSS__label1xt4 3
Rw4 VSS VSS__label1xt3 10
Rw5 VSS__label1xt3 VSS__label1xt1 10
Rw6 N0 N0__label2xt1 4
Rw7 N0 N0__label2xn1 4
Rw8 N0__label2xn1 N0__label2xt1 4
Rw9 VSS VSS__label1xt5 6
Rw10 VSS__label1xt5 VSS__label1xt6 1e3
Rw11 VSS VSS__label1xt6 6
Rw12 VSS VSS__label1xt8 0.5
Rw13 VSS VSS__label1xt7 1
Rw14 N1 N1__label4xt1 1
X5 sl0__label3xt2 N0__label2xt1 sl0__label3xt3 VSS__label1xt3 sg13_lv_nmos w=2u l=0.19u rfmode=1
X6 sh1__label5xt2 N1__label4xt1 sh1__label5xt2 VSS__label1xt7 sg13_lv_nmos w=2u l=0.19u rfmode=1
X7 sm1__label6xt2 N1__label4xt1 sm1__label6xt2 VSS__label1xt7 sg13_lv_nmos w=2u l=0.19u rfmode=1
X8 sm1__label6xt1 VSS__label1xt8 cap_cmim l=20.6u w=8.4u
Rw15 sl0__label3xt1 sl0__label3xt2 2
Rw16 sl0__label3xt1 sl0__label3xt3 2
Rw17 sh1__label5xt1 sh1__label5xt2 3
Rw18 sm1__label6xt1 sm1__label6xt2 5
Rfloat0 net_1 0 1e15
Cw1 N0__label2xt1 VSS 1e-15
Cw2 N0__label2xn1 sl0__label3xt1 2e-15
Cw3 N0 N0__label2xn1 5e-15
Cw4 N1__label4xt1 VSS__label1xt5 7e-15
.ends tamps_var
