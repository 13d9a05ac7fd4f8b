* TAMPS tapered line: port DC blocks, eleven inductors, varactor array
.subckt tamps_line RFIN RFOUT VCTL VSH VSM VSL VSS
xin RFIN n0 tamps_dcblk
xout RFOUT n11 tamps_dcblk

* cells 1 to 11, m = 4, k_max = 2.2
x1 n0 n1 tamps_ind l=270p
x2 n1 n2 tamps_ind l=222p
x3 n2 n3 tamps_ind l=182p
x4 n3 n4 tamps_ind l=149p
x5 n4 n5 tamps_ind l=123p
x6 n5 n6 tamps_ind l=123p
x7 n6 n7 tamps_ind l=123p
x8 n7 n8 tamps_ind l=149p
x9 n8 n9 tamps_ind l=182p
x10 n9 n10 tamps_ind l=222p
x11 n10 n11 tamps_ind l=270p

xvar n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 VCTL VSH VSM VSL VSS tamps_var

* routes from the array's ports to the inductors, estimated as 50 um of 4 um TopMetal2 at 0.06 fF/um
croute0 n0 VSS 3f
croute1 n1 VSS 3f
croute2 n2 VSS 3f
croute3 n3 VSS 3f
croute4 n4 VSS 3f
croute5 n5 VSS 3f
croute6 n6 VSS 3f
croute7 n7 VSS 3f
croute8 n8 VSS 3f
croute9 n9 VSS 3f
croute10 n10 VSS 3f
croute11 n11 VSS 3f
.ends tamps_line
