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

* 10 uA from a PMOS mirror like the bias block's outputs
iref bias_ref 0 10u
xmref bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xmout ib bias_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* control node from the buffer, detector output
vin vin_src 0 {vdd / 2} ac 1
rin vin_src vctl 100
vdet vdet_src 0 0.3
rdet vdet_src vdet 10k

xdut vdd 0 ten tenb sel selb ib vctl vdet atest tamps_atest

* The loop stays closed. A second run injects a current at the feedback input of the pair instead of driving
* VCTL, so the two runs give the gain from that input and the feedback ratio without an ideal break.
iinj 0 xdut.inn dc 0 ac 0

* tester load
ctester atest 0 50p
rtester atest 0 1Meg

.control
set num_threads=1
save v(atest) v(xdut.inp) v(xdut.inn)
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
.endc
.end
