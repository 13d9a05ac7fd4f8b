* TAMPS detector: VDET over 1 dB steps of a 24 GHz tone on RFOUT
* KLU takes about half the time of the default sparse solver in these transients
.option klu

xdet vdddet 0 pd pdb ib rfout vdet tamps_det
cload vdet 0 1p

* supplies of the detector and of the control chain, power-down inputs
vdd vdddet 0 {vdd}
vctrl vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
vpdb pdbin 0 {vdd}
rpdb pdbin pdb 1k

* bias current from tamps_bias, its buffer output into the buffer's input diode
xbias vdd 0 pd pdb ib_buf ib_det ib_atest vsh vsm vsl startup tamps_bias
xbuf_in ib_buf ib_buf 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
cw_idet ib_det 0 5f
vmib ib_det ib 0

* test-pin follower in normal mode on VDET, wired as in the control chain, with the tester on ATEST
vtest test_src 0 0
rtest test_src test 50
xten ten test pdb vdd 0 sg13g2_and2_1
xtenb tenb ten vdd 0 sg13g2_inv_1
xatest vdd 0 ten tenb ten tenb ib_atest vctl vdet atest tamps_atest
cw_iatest ib_atest 0 5f
vctl vctl_src 0 {vdd / 2}
rctl vctl_src vctl 100
ctester atest 0 50p
rtester atest 0 1Meg

* 24 GHz tone from 50 ohm into RFOUT with its 50 ohm load, -16 to -4 dBm in 1 dB steps
.param p0 = -16
.param first = 100n
.param dwell = 40n
.func emf(p) {2 * sqrt(0.1 * pwr(10, p / 10))}
venv env 0 pwl(0 {emf(p0)}
+ {first} {emf(p0)} {first + 1p} {emf(p0 + 1)} {first + dwell} {emf(p0 + 1)} {first + dwell + 1p} {emf(p0 + 2)}
+ {first + 2 * dwell} {emf(p0 + 2)} {first + 2 * dwell + 1p} {emf(p0 + 3)} {first + 3 * dwell} {emf(p0 + 3)} {first + 3 * dwell + 1p} {emf(p0 + 4)}
+ {first + 4 * dwell} {emf(p0 + 4)} {first + 4 * dwell + 1p} {emf(p0 + 5)} {first + 5 * dwell} {emf(p0 + 5)} {first + 5 * dwell + 1p} {emf(p0 + 6)}
+ {first + 6 * dwell} {emf(p0 + 6)} {first + 6 * dwell + 1p} {emf(p0 + 7)} {first + 7 * dwell} {emf(p0 + 7)} {first + 7 * dwell + 1p} {emf(p0 + 8)}
+ {first + 8 * dwell} {emf(p0 + 8)} {first + 8 * dwell + 1p} {emf(p0 + 9)} {first + 9 * dwell} {emf(p0 + 9)} {first + 9 * dwell + 1p} {emf(p0 + 10)}
+ {first + 10 * dwell} {emf(p0 + 10)} {first + 10 * dwell + 1p} {emf(p0 + 11)} {first + 11 * dwell} {emf(p0 + 11)} {first + 11 * dwell + 1p} {emf(p0 + 12)})
vcar car 0 sin(0 1 24g)
brf src 0 v = v(env) * v(car)
rsrc src rfout 50
rload rfout 0 50

.control
set num_threads=1
save vdet i(vdd) i(vmib)
* A 4 ps step (ten points a cycle) takes half the time of 2 ps. At tt it moved each level's VDET by at most 0.45 mV
* (span 149.72 against 150.14 mV), against steps of 2.6 mV and more between levels.
tran 2p 580n 0 4p
let k = 0
let vlev = vector(13)
while k < 13
  let t1 = 100n + k * 40n - 10n
  let t0 = t1 - 10n
  meas tran vtmp avg v(vdet) from=$&t0 to=$&t1
  let vlev[k] = vtmp
  let k = k + 1
end
let rev = 0
let k = 0
while k < 12
  if vlev[k + 1] <= vlev[k]
    let rev = rev + 1
  end
  let k = k + 1
end
let span = (vlev[12] - vlev[0]) * 1e3
let vrest = vlev[0]
meas tran idd avg i(vdd) from=60n to=90n
meas tran ibias avg i(vmib) from=60n to=90n
let idet = (ibias - idd) * 1e6
let ib_ua = ibias * 1e6
echo "reversals = $&rev"
echo "vdet_span_mv = $&span"
echo "vdet_low_v = $&vrest"
echo "supply_ua = $&idet"
echo "ib_ua = $&ib_ua"
.endc
.end
