TAMPS control chain at code 31: VCTL against VDD - 0.15 V under mismatch
* KLU takes about half the time of the default sparse solver in these transients
.option klu
.option num_threads=1

.include $ROOT/spice/tamps_ctrl.spice
.csparam vsup = {vdd}

vdd vdd 0 {vdd}

* code 31 in normal operation, from 50 ohm sources
vhigh high_src 0 {vdd}
vlow low_src 0 0
rc0 high_src code0 50
rc1 high_src code1 50
rc2 high_src code2 50
rc3 high_src code3 50
rc4 high_src code4 50
rpd low_src pd 50
rtest low_src test 50
rtclk low_src tclk 50

xctrl vdd 0 code0 code1 code2 code3 code4 pd test tclk pdi pdb vctl vsh vsm vsl ib_det vdet atest tamps_ctrl

* the line's bias resistors and varactor array load the buffer
xvar n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 vctl vsh vsm vsl 0 tamps_var
cw_vctl vctl 0 25f
cw_vsh vsh 0 10f
cw_vsm vsm 0 10f
cw_vsl vsl 0 10f

* detector current into its input diode, detector output held, tester on ATEST
xdet_in ib_det ib_det 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
vdet vdet_src 0 0.3
rdet vdet_src vdet 10k
ctester atest 0 50p
rtester atest 0 1Meg

.control
set num_threads=1
save v(vctl) v(xctrl.vdac)
op
let vctl_op = v(vctl)
set vctl_op_v = "$&vctl_op"

* An operating point that fell back to a transient can leave the loop unsettled, so the figure is read at the
* end of a transient that starts from it.
tran 10n 2u
meas tran vctl_end avg v(vctl) from=1.8u to=2u
meas tran vdac_end avg v(xctrl.vdac) from=1.8u to=2u
let headroom = (vsup - 0.15 - vctl_end) * 1000
echo "vctl_code31_v = $&vctl_end"
echo "vdac_code31_v = $&vdac_end"
echo "vctl_op_v = $vctl_op_v"
echo "headroom_mv = $&headroom"
.endc
.end
