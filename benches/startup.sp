TAMPS bias start-up: slow and fast supply ramps, power-down release
.option num_threads=1

* supplies: slow ramp, fast ramp, steady
vslow vdd1 0 pwl(0 0 10u {vdd})
vfast vdd2 0 pwl(0 0 9.9u 0 10u {vdd})
vsteady vdd3 0 {vdd}

* PD held low on the ramps, released at 10 us on the third copy
vpd1 pdin1 0 0
vpd2 pdin2 0 0
vpd3 pdin3 0 pwl(0 {vdd} 10u {vdd} 10.0001u 0)
rpd1 pdin1 pd1 50
rpd2 pdin2 pd2 50
rpd3 pdin3 pd3 50
xinv1 pdb1 pd1 vdd1 0 sg13g2_inv_1
xinv2 pdb2 pd2 vdd2 0 sg13g2_inv_1
xinv3 pdb3 pd3 vdd3 0 sg13g2_inv_1

* bias copies, each output into a consumer diode
xb1 vdd1 0 pd1 pdb1 ibuf1 idet1 iat1 vsh1 vsm1 tamps_bias
xb2 vdd2 0 pd2 pdb2 ibuf2 idet2 iat2 vsh2 vsm2 tamps_bias
xb3 vdd3 0 pd3 pdb3 ibuf3 idet3 iat3 vsh3 vsm3 tamps_bias
vm1 ibuf1 nbuf1 0
vm2 ibuf2 nbuf2 0
vm3 ibuf3 nbuf3 0
xd1 nbuf1 nbuf1 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xd2 nbuf2 nbuf2 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xd3 nbuf3 nbuf3 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xe1 idet1 idet1 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xe2 idet2 idet2 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xe3 idet3 idet3 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xa1 iat1 iat1 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xa2 iat2 iat2 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xa3 iat3 iat3 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10

* raised varactor levels into their bypasses (estimated)
cv1 vsh1 0 2p
cm1 vsm1 0 2p
cv2 vsh2 0 2p
cm2 vsm2 0 2p
cv3 vsh3 0 2p
cm3 vsm3 0 2p

.control
set num_threads=1
save i(vm1) i(vm2) i(vm3) i(vsteady) v(vsh3)
tran 0.5n 11u
let i1 = i(vm1) * 1e6
let i2 = i(vm2) * 1e6
let i3 = i(vm3) * 1e6
let idd = -i(vsteady) * 1e6

* smallest current from 150 ns after each event to 1 us after it
meas tran slow_min min i1 from=10.15u to=11u
meas tran fast_min min i2 from=10.15u to=11u
meas tran wake_min min i3 from=10.15u to=11u
meas tran wake_60 min i3 from=10.06u to=11u
meas tran wake_final find i3 at=11u
meas tran pd_idd avg idd from=9u to=10u
meas tran on_idd avg idd from=10.9u to=11u
meas tran vsh_final find v(vsh3) at=11u
let iref = slow_min
if fast_min < iref
  let iref = fast_min
end
if wake_min < iref
  let iref = wake_min
end
echo "iref_ua = $&iref"
echo "iref_60ns_ua = $&wake_60"
echo "iref_final_ua = $&wake_final"
let wake_pct = 100 * wake_60 / wake_final
echo "iref_60ns_pct = $&wake_pct"
echo "bias_idd_ua = $&on_idd"
echo "bias_pd_ua = $&pd_idd"
echo "vsh_v = $&vsh_final"
.endc
.end
