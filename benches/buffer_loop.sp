TAMPS control buffer loop gain at codes 0, 16 and 31, loop broken inside the closed loop
.option num_threads=1
* KLU, ops straight to gmin stepping, and VCTL and VDAC read from the op that each ac keeps instead of a separate
* op: 167 s against 359 s at tt, with the same worst phase margin to 1e-4 deg at tt and slow_cold
.option klu
.option noopiter
.option keepopinfo

.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice
.csparam vhigh = {vdd}

* supply and power-down
vdd vdd 0 {vdd}
vpd pd_s 0 0
rpd pd_s pd 50
xinv pdb pd vdd 0 sg13g2_inv_1

* bias, with the detector and test consumers as diodes
xbias vdd 0 pd pdb ib_buf ib_det ib_atest vsh vsm vsl startup tamps_bias
xdet_in ib_det ib_det 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xatest_in ib_atest ib_atest 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
cw_ibuf ib_buf 0 5f

* code bits from 50 ohm sources through kit cells, as the control chain drives the tree
vc0 c0_s 0 0
vc1 c1_s 0 0
vc2 c2_s 0 0
vc3 c3_s 0 0
vc4 c4_s 0 0
rc0 c0_s code0 50
rc1 c1_s code1 50
rc2 c2_s code2 50
rc3 c3_s code3 50
rc4 c4_s code4 50
xd0 d0 code0 vdd 0 sg13g2_buf_1
xd1 d1 code1 vdd 0 sg13g2_buf_1
xd2 d2 code2 vdd 0 sg13g2_buf_1
xd3 d3 code3 vdd 0 sg13g2_buf_1
xd4 d4 code4 vdd 0 sg13g2_buf_1
xdb0 db0 code0 vdd 0 sg13g2_inv_1
xdb1 db1 code1 vdd 0 sg13g2_inv_1
xdb2 db2 code2 vdd 0 sg13g2_inv_1
xdb3 db3 code3 vdd 0 sg13g2_inv_1
xdb4 db4 code4 vdd 0 sg13g2_inv_1
xdac vdd 0 pd pdb d0 d1 d2 d3 d4 db0 db1 db2 db3 db4 vdac tamps_dac
cw_vdac vdac 0 5f

* buffer, the whole line as its load, and the test divider
xbuf vdd 0 pd pdb ib_buf vdac vctl tamps_buf
xline rfin rfout vctl vsh vsm vsl 0 tamps_line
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
save v(xbuf.fb) i(vinj) i(vlink_m) v(vctl) v(vdac)

* code 0
ac dec 40 1k 1g
setplot previous
let vctl_op = v(vctl)
let vdac_op = v(vdac)
set vctl0 = "$&vctl_op"
set vdac0 = "$&vdac_op"
setplot ac1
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
meas ac ugf0 when tdb=0 fall=1
meas ac phase0 find tph when tdb=0 fall=1
let pm0 = 180 + phase0
let ugf0_mhz = ugf0 / 1e6
set pm0_v = "$&pm0"
set ugf0_v = "$&ugf0_mhz"

* code 16
alter vc4 = $&vhigh
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1k 1g
setplot previous
let vctl_op = v(vctl)
let vdac_op = v(vdac)
set vctl16 = "$&vctl_op"
set vdac16 = "$&vdac_op"
setplot ac3
let v1 = v(xbuf.fb)
let i1 = i(vinj) + i(vlink_m)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
let v2 = v(xbuf.fb)
let i2 = i(vinj)
let t = -1 / (1 - 1 / (2 * (ac3.i1 * v2 - ac3.v1 * i2) + ac3.v1 + i2))
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac ugf16 when tdb=0 fall=1
meas ac phase16 find tph when tdb=0 fall=1
let pm16 = 180 + phase16
let ugf16_mhz = ugf16 / 1e6
set pm16_v = "$&pm16"
set ugf16_v = "$&ugf16_mhz"

* code 31
alter vc0 = $&vhigh
alter vc1 = $&vhigh
alter vc2 = $&vhigh
alter vc3 = $&vhigh
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1k 1g
setplot previous
let vctl_op = v(vctl)
let vdac_op = v(vdac)
set vctl31 = "$&vctl_op"
set vdac31 = "$&vdac_op"
setplot ac5
let v1 = v(xbuf.fb)
let i1 = i(vinj) + i(vlink_m)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
let v2 = v(xbuf.fb)
let i2 = i(vinj)
let t = -1 / (1 - 1 / (2 * (ac5.i1 * v2 - ac5.v1 * i2) + ac5.v1 + i2))
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac ugf31 when tdb=0 fall=1
meas ac phase31 find tph when tdb=0 fall=1
let pm31 = 180 + phase31
let ugf31_mhz = ugf31 / 1e6
set pm31_v = "$&pm31"
set ugf31_v = "$&ugf31_mhz"

let pm_code0 = $pm0_v
let pm_code16 = $pm16_v
let pm_code31 = $pm31_v
let pm = pm_code0
if pm_code16 < pm
  let pm = pm_code16
end
if pm_code31 < pm
  let pm = pm_code31
end
echo "pm_code0_deg = $pm0_v"
echo "pm_code16_deg = $pm16_v"
echo "pm_code31_deg = $pm31_v"
echo "pm_deg = $&pm"
echo "ugf_code0_mhz = $ugf0_v"
echo "ugf_code16_mhz = $ugf16_v"
echo "ugf_code31_mhz = $ugf31_v"
echo "vctl_code0_v = $vctl0"
echo "vctl_code16_v = $vctl16"
echo "vctl_code31_v = $vctl31"
echo "vdac_code0_v = $vdac0"
echo "vdac_code16_v = $vdac16"
echo "vdac_code31_v = $vdac31"
.endc
.end
