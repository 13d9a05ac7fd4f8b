* TAMPS varactor bank N0 at the ends of the control range: C and Q at 24 GHz at code 0 and code 31
* Two circuits of this deck: the control chain (array_part = 0), whose op sets code 0's and code 31's VCTL and the
* levels, and the array with its ac probe (array_part = 1), biased from it. With both in one circuit each op
* stepped gmin over the array's equations for the sequencer's sake.
.include $ROOT/spice/tamps_ctrl.spice
.option num_threads=1
.option noopiter
.param array_part=0

* supply
vdd vdd 0 {vdd}

.if (array_part == 0)

* control chain sets the code range and the raised levels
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

.else

* the array sees each level and a swept copy of VCTL, all from the chain's op; N0 probed through 50 ohm at the
* same DC
xvar n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 gate vsh vsm vsl 0 tamps_var
vgate gate_s 0 0
rgate gate_s gate 1k
vsh_op vsh 0 0
vsm_op vsm 0 0
vsl_op vsl 0 0
vprobe src 0 dc 0 ac 1
rprobe src n0 50

.endif

.control
set num_threads=1

* The array circuit is this deck again, read from the run folder with array_part = 1 and up to its control
* section. ngspice numbers its circuits newest first, so the array is 1 and the chain 2 from here on. The shell
* line has no quotes, spaces in an expression or redirection, which ngspice's own parser would take.
shell rm -f range_array.cir
shell sed -n -e s/array_part=0/array_part=1/ -e /^.control/q -e wrange_array.cir run.sp
source range_array.cir
* KLU for the array, with source stepping for its ops, whose gmin stepping crawls on KLU
option klu gminsteps=0
setcirc 2

* control chain at code 0 and code 31; the levels are taken at code 31, where the array's C is largest
let supply = @vdd[dc]
op
set chain_plot = $curplot
setplot const
let low = {$chain_plot}.v(vctl)
destroy all
alter vc0 dc = supply
alter vc1 dc = supply
alter vc2 dc = supply
alter vc3 dc = supply
alter vc4 dc = supply
op
set chain_plot = $curplot
setplot const
let high = {$chain_plot}.v(vctl)
let level_vsh = {$chain_plot}.v(vsh)
let level_vsm = {$chain_plot}.v(vsm)
let level_vsl = {$chain_plot}.v(vsl)
destroy all

* the bank at code 0 and at code 31; the varactor bench of the array's own configuration sweeps its C(V)
setcirc 1
alter vsh_op dc = level_vsh
alter vsm_op dc = level_vsm
alter vsl_op dc = level_vsl
save n0 src
let npts = 2
let cap = vector(npts)
let qual = vector(npts)
let i = 0
while i < npts
  let v = low + (high - low) * i / (npts - 1)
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
echo "vctl_code0_v = $&low"
echo "vctl_code31_v = $&high"
echo "ratio = $&ratio"
echo "q_code0 = $&q0"
echo "q_code31 = $&q31"
echo "c_code0_ff = $&c0_ff"
echo "c_code31_ff = $&c31_ff"
.endc
.end
