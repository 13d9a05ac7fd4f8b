TAMPS control buffer loop gain at mid code, loop broken inside the closed loop
.option num_threads=1

.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice

* supply and power-down
vdd vdd 0 {vdd}
vpd pd_s 0 0
rpd pd_s pd 50
xinv pdb pd vdd 0 sg13g2_inv_1

* bias, with the detector and test consumers as diodes
xbias vdd 0 pd pdb ib_buf ib_det ib_atest vsh vsm tamps_bias
xdet_in ib_det ib_det 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xatest_in ib_atest ib_atest 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10

* mid code from the DAC's output resistance
vdac dac_s 0 {0.175 * vdd / 1.2}
rdac dac_s vdac 15k
cw_vdac vdac 0 5f

* buffer, the whole line as its load, and the test divider
xbuf vdd 0 pd pdb ib_buf vdac vctl tamps_buf
xline rfin rfout vctl vsh vsm 0 tamps_line
rin rfin 0 50
rout rfout 0 50
xtest vctl 0 0 rppd w=0.5e-6 l=770e-6 m=1 b=0

* Tian double injection at the divider tap, across the link resistor RL. The link stays in place, so its
* current in the voltage run is added back from an identical copy.
vinj xbuf.fb xbuf.fbg dc 0 ac 1
iinj 0 xbuf.fb dc 0 ac 0
xcopy link_p link_m 0 rppd w=1e-6 l=4e-6 m=1 b=0
vlink_p link_p 0 dc 0 ac 1
vlink_m link_m 0 0

.control
set num_threads=1
save v(xbuf.fb) i(vinj) i(vlink_m) v(vctl)
op
let vctl_op = v(vctl)
ac dec 40 1k 1g
let v1 = v(xbuf.fb)
let i1 = i(vinj) + i(vlink_m)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
let v2 = v(xbuf.fb)
let i2 = i(vinj)
let t = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac ugf when tdb=0 fall=1
meas ac phase_ugf find tph when tdb=0 fall=1
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
let dc_db = tdb[0]
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&dc_db"
echo "vctl_v = $&op1.vctl_op"
.endc
.end
