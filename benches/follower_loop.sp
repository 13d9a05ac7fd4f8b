* tamps_atest follower loop gain with the tester load

vdd vdd 0 {vdd}
.csparam vhigh = {vdd}

* test enable and select from kit inverters
vten ten_src 0 {vdd}
rten ten_src ten_in 50
xteninv tenb ten_in vdd 0 sg13g2_inv_1
xtenbuf ten tenb vdd 0 sg13g2_inv_1
vsel sel_src 0 {vdd}
rsel sel_src sel_in 50
xselinv selb sel_in vdd 0 sg13g2_inv_1
xselbuf sel selb vdd 0 sg13g2_inv_1

* bias block, its other outputs into the buffer and the detector's input diode
vpd pd_src 0 0
rpd pd_src pd 50
xpdinv pdb pd vdd 0 sg13g2_inv_1
xbias vdd 0 pd pdb ib_buf ib_det ib vsh vsm vsl startup tamps_bias
xdet_in ib_det ib_det 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
cw_ib ib 0 5f
vmib ib ib_in 0

* DAC and buffer, whose VCTL at codes 0 and 31 sets the follower's input for two of the three breaks; code bits
* from 50 ohm sources through kit cells, as the control chain drives the tree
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
xbuf vdd 0 pd pdb ib_buf vdac vchain tamps_buf
cw_vchain vchain 0 25f

* The follower's input comes from a source through 100 ohm, so the buffer takes no part in the loop; only its DC
* level is taken from the chain's op. The source stays at AC ground, as the loop is in test mode.
vin vin_src 0 {vdd / 2} ac 0
rin vin_src vctl 100
vdet vdet_src 0 0.3
rdet vdet_src vdet 10k

xdut vdd 0 ten tenb sel selb ib_in vctl vdet atest tamps_atest

* The loop is broken at the top of the feedback divider, between ATEST and XRF[0], with the netlist as drawn. A
* series source vz there draws y11 vz from ATEST and y21 vz from F_[1] (y: XRF[0]'s two-port admittances), so the
* closed loop's responses to unit currents at ATEST and at F_[1] give the voltage injection, and the one at ATEST
* is the current injection; Middlebrook's double injection combines the two. Both runs keep VCTL's source at AC
* ground, so the divider-tap poles on INP and INN stay in the loop.
iatest 0 atest dc 0 ac 1
iftop 0 xdut.f_[1] dc 0 ac 0
* F_[1] read through a unity sense source that loads nothing, since the control language cannot name a node
* with brackets; the injections are zero at DC, so the op is the circuit's own
efsense fsense 0 xdut.f_[1] 0 1
* two copies of XRF[0], set to its operating point before each pair of runs: y11 and y21 from the first, y12 from
* the second
xrfp p1 p2 0 rppd w=1e-6 l=154.5e-6 m=1 b=0
vp1 p1 0 dc 0 ac 1
vp2 p2 0 dc 0 ac 0
xrfq q1 q2 0 rppd w=1e-6 l=154.5e-6 m=1 b=0
vq1 q1 0 dc 0 ac 0
vq2 q2 0 dc 0 ac 1

* tester load
ctester atest 0 50p
rtester atest 0 1Meg

.control
set num_threads=1
save v(atest) v(fsense) v(vchain) i(vmib) i(vp1) i(vp2) i(vq1) i(vq2)

* VCTL of codes 0 and 31 from the chain's op
* ib_ua is the follower's bias at the op that the ac runs linearise around, printed for reference; no row
* judges it, and supply currents come from the transient benches
op
let ib_op = i(vmib) * 1e6
set ib_v = "$&ib_op"
let vctl_op = v(vchain)
set vctl0 = "$&vctl_op"
alter vc0 = $&vhigh
alter vc1 = $&vhigh
alter vc2 = $&vhigh
alter vc3 = $&vhigh
alter vc4 = $&vhigh
op
let vctl_op = v(vchain)
set vctl31 = "$&vctl_op"
let vmid_op = vhigh / 2
set vctl_mid = "$&vmid_op"

* the same break with the input at VDD/2, at code 0's VCTL and at code 31's
set levels = ( mid code0 code31 )
set k = 1
foreach vin_level $vctl_mid $vctl0 $vctl31
  set level = $levels[$k]
  let k_next = $k + 1
  set k = "$&k_next"
  alter vin dc = $vin_level
  op
  let va_op = v(atest)
  let vf_op = v(fsense)
  alter vp1 dc = $&va_op
  alter vq1 dc = $&va_op
  alter vp2 dc = $&vf_op
  alter vq2 dc = $&vf_op
  alter @iatest[acmag] = 1
  alter @iftop[acmag] = 0
  ac dec 20 100 100Meg
  set first = $curplot
  alter @iatest[acmag] = 0
  alter @iftop[acmag] = 1
  ac dec 20 100 100Meg
  let z_aa = {$first}.v(atest)
  let z_fa = {$first}.v(fsense)
  let z_af = v(atest)
  let y11 = -i(vp1)
  let y21 = -i(vp2)
  let y12 = -i(vq1)
  let va_vz = -(z_aa * y11 + z_af * y21)
  let tv = -va_vz / (va_vz + 1)
  let ix = y11 * z_aa + y12 * z_fa
  let ti = (1 - ix) / ix
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg when loop_db=0 fall=1
  meas ac dc_gain_db find loop_db at=100
  let pm = 180 + phase_ugf
  let ugf_khz = ugf / 1000
  set pm_$level = "$&pm"
  set ugf_$level = "$&ugf_khz"
  set gain_$level = "$&dc_gain_db"
end

let pm_mid = $pm_mid
let pm_code0 = $pm_code0
let pm_code31 = $pm_code31
let worst = pm_mid
if pm_code0 < worst
  let worst = pm_code0
end
if pm_code31 < worst
  let worst = pm_code31
end
echo "pm_deg = $&worst"
echo "pm_mid_deg = $pm_mid"
echo "pm_code0_deg = $pm_code0"
echo "pm_code31_deg = $pm_code31"
echo "ugf_khz = $ugf_mid"
echo "ugf_code0_khz = $ugf_code0"
echo "ugf_code31_khz = $ugf_code31"
echo "loop_gain_db = $gain_mid"
echo "loop_gain_code0_db = $gain_code0"
echo "loop_gain_code31_db = $gain_code31"
echo "vctl_code0_v = $vctl0"
echo "vctl_code31_v = $vctl31"
echo "ib_ua = $ib_v"
.endc
.end
