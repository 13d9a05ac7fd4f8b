* tamps_atest follower loop gain with the tester load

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
vin vin_src 0 {vdd / 2} ac 1
rin vin_src vctl 100
vdet vdet_src 0 0.3
rdet vdet_src vdet 10k

xdut vdd 0 ten tenb sel selb ib_in vctl vdet atest tamps_atest

* The loop stays closed. A second run injects a current at the feedback input of the pair instead of driving
* VCTL, so the two runs give the gain from that input and the feedback ratio without an ideal break.
iinj 0 xdut.inn dc 0 ac 0

* tester load
ctester atest 0 50p
rtester atest 0 1Meg

.control
set num_threads=1
save v(atest) v(xdut.inp) v(xdut.inn) i(vmib)
op
let ib_op = i(vmib) * 1e6
set ib_v = "$&ib_op"
ac dec 20 100 100Meg
alter @vin[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 100 100Meg

* ATEST = ap * vp - an * vn in both runs; the loop gain is an times vn / ATEST of the first run
let vout1 = ac1.v(atest)
let vp1 = ac1.v(xdut.inp)
let vn1 = ac1.v(xdut.inn)
let an = (vout1 * v(xdut.inp) - v(atest) * vp1) / (v(xdut.inn) * vp1 - vn1 * v(xdut.inp))
let loop = an * vn1 / vout1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=100
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf / 1000
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "loop_gain_db = $&dc_gain_db"
echo "ib_ua = $ib_v"
.endc
.end
