* tamps_atest follower error over the input range, VCTL routed

.csparam vstart = 0.05
.csparam vstop = {vdd - 0.1}
.csparam vlow = 0.1
.csparam vhigh = {vdd - 0.15}

vdd vdd 0 {vdd}

* test enable and select from kit inverters
vten ten_src 0 {vdd}
rten ten_src ten_in 50
xteninv tenb ten_in vdd 0 sg13g2_inv_1
xtenbuf ten tenb vdd 0 sg13g2_inv_1
vsel sel_src 0 {vdd}
rsel sel_src sel_in 50
xselinv selb sel_in vdd 0 sg13g2_inv_1
xselbuf sel selb vdd 0 sg13g2_inv_1

* bias block, its other outputs into the buffer's and the detector's input diodes
vpd pd_src 0 0
rpd pd_src pd 50
xpdinv pdb pd vdd 0 sg13g2_inv_1
xbias vdd 0 pd pdb ib_buf ib_det ib vsh vsm vsl startup tamps_bias
xbuf_in ib_buf ib_buf 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xdet_in ib_det ib_det 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
cw_ib ib 0 5f
vmib ib ib_in 0

* control node from the buffer, detector output
vin vin_src 0 0.5
rin vin_src vctl 100
vdet vdet_src 0 0.3
rdet vdet_src vdet 10k

xdut vdd 0 ten tenb sel selb ib_in vctl vdet atest tamps_atest

* tester load
ctester atest 0 50p
rtester atest 0 1Meg

.control
set num_threads=1
save v(vctl) v(atest) i(vmib)
dc vin $&vstart $&vstop 0.01
let err = abs(v(atest) - v(vctl))
let inside = (v(vctl) ge vlow - 1m) * (v(vctl) le vhigh + 1m)
let err_max_mv = vecmax(err * inside) * 1000
let err_full_mv = vecmax(err) * 1000
echo "err_max_mv = $&err_max_mv"
echo "err_full_mv = $&err_full_mv"
let ib_ua = i(vmib)[0] * 1e6
echo "ib_ua = $&ib_ua"
.endc
.end
