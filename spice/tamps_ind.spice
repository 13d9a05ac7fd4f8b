* TAMPS lumped line inductor, Q of 15 at 24 GHz
* l is the spiral and lr the TopMetal2 routes at its two ends; Q 15 is kept on their sum, because the routes'
* own skin-effect resistance is of the same order and this leaves the loss slightly pessimistic
.subckt tamps_ind A B l=270p lr=0
L1 A mid {l+lr}
R1 mid B {2*3.14159265*24e9*(l+lr)/15}
.ends tamps_ind
