* TAMPS tapered line: port DC blocks, eleven inductors, varactor array
.subckt tamps_line RFIN RFOUT VCTL VSH VSM VSL VSS
xin RFIN n0 tamps_dcblk
xout RFOUT n11 tamps_dcblk

* cells 1 to 11, m = 4, k_max = 2.2: l is the spiral and lr its two routes, which layout/floorplan.py reads
* off the drawn strip (445.2 x 60 um); l + lr is the cell's inductance
x1 n0 n1 tamps_ind l=248.1p lr=21.9p
x2 n1 n2 tamps_ind l=202.1p lr=19.9p
x3 n2 n3 tamps_ind l=158.2p lr=23.8p
x4 n3 n4 tamps_ind l=123.1p lr=25.9p
x5 n4 n5 tamps_ind l=94.7p lr=28.3p
x6 n5 n6 tamps_ind l=100.0p lr=23.0p
x7 n6 n7 tamps_ind l=94.7p lr=28.3p
x8 n7 n8 tamps_ind l=123.1p lr=25.9p
x9 n8 n9 tamps_ind l=158.2p lr=23.8p
x10 n9 n10 tamps_ind l=202.1p lr=19.9p
x11 n10 n11 tamps_ind l=248.1p lr=21.9p

xvar n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 VCTL VSH VSM VSL VSS tamps_var

* route capacitance to VSS from the table of layout/floorplan.py on the same strip (6 um TopMetal2, 81.7 aF/um)
croute0 n0 VSS 5.67f
croute1 n1 VSS 3.79f
croute2 n2 VSS 4.11f
croute3 n3 VSS 4.47f
croute4 n4 VSS 4.28f
croute5 n5 VSS 4.32f
croute6 n6 VSS 4.32f
croute7 n7 VSS 4.28f
croute8 n8 VSS 4.47f
croute9 n9 VSS 4.11f
croute10 n10 VSS 3.79f
croute11 n11 VSS 5.67f
.ends tamps_line
