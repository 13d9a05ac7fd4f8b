* TAMPS lumped line inductor, Q of 15 at 24 GHz
.subckt tamps_ind A B l=270p
L1 A mid {l}
R1 mid B {2*3.14159265*24e9*l/15}
.ends tamps_ind
