* TAMPS varactor bank N0 at the ends of the control range: C and Q at 24 GHz at code 0 and code 31
.include $ROOT/spice/tamps_ctrl.spice
.option num_threads=1
.option noopiter

* control chain sets the code range and the raised levels
vdd vdd 0 {vdd}
xctrl vdd 0 c0 c1 c2 c3 c4 pd test tclk pdi pdb vctl vsh vsm vsl ib_det vdet atest tamps_ctrl
cload_vctl vctl 0 10p
cload_vdet vdet 0 1p
cload_atest atest 0 50p
rload_atest atest 0 1meg
vc0 c0_s 0 0
vc1 c1_s 0 0
vc2 c2_s 0 0
vc3 c3_s 0 0
vc4 c4_s 0 0
rc0 c0_s c0 100
rc1 c1_s c1 100
rc2 c2_s c2 100
rc3 c3_s c3 100
rc4 c4_s c4 100
vpd pd 0 0
vtest test 0 0
vtclk tclk 0 0

* the array sees each level and a swept copy of VCTL; N0 probed through 50 ohm at the same DC
xvar n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 gate vsh vsm vsl 0 tamps_var
vgate gate_s 0 0
rgate gate_s gate 1k
vprobe src 0 dc 0 ac 1
rprobe src n0 50

.control
set num_threads=1
save vctl
let supply = @vdd[dc]
op
let code0 = v(vctl)
set low = "$&code0"
destroy all
alter vc0 dc = supply
alter vc1 dc = supply
alter vc2 dc = supply
alter vc3 dc = supply
alter vc4 dc = supply
op
let code31 = v(vctl)
set high = "$&code31"
destroy all

* the bank at code 0 and at code 31; the varactor bench of the array's own configuration sweeps its C(V)
save n0 src
let npts = 2
let cap = vector(npts)
let qual = vector(npts)
let i = 0
while i < npts
  let v = $low + ($high - $low) * i / (npts - 1)
  alter vgate dc = v
  alter vprobe dc = v
  ac lin 1 24e9 24e9
  let y = (v(src) - v(n0)) / 50 / v(n0)
  let cap[i] = imag(y) / (2 * pi * 24e9)
  let qual[i] = imag(y) / real(y)
  destroy all
  let i = i + 1
end
let ratio = cap[npts - 1] / cap[0]
let q0 = qual[0]
let q31 = qual[npts - 1]
let c0_ff = cap[0] * 1e15
let c31_ff = cap[npts - 1] * 1e15
echo "vctl_code0_v = $low"
echo "vctl_code31_v = $high"
echo "ratio = $&ratio"
echo "q_code0 = $&q0"
echo "q_code31 = $&q31"
echo "c_code0_ff = $&c0_ff"
echo "c_code31_ff = $&c31_ff"
.endc
.end
