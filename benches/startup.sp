TAMPS bias start-up: slow and fast supply ramps, power-down release
* The deck is two circuits. With wake_part = 0 it holds the two ramp copies for the 11 us of the slow ramp; with
* wake_part = 1 it holds the wake copy, which carries the varactor array and so costs most a time point. The
* wake copy sat in power-down from its op until the release in the single circuit that this replaces, so its
* release comes 0.5 us after the op here and it runs for 1 us after it, as before.
* KLU takes about half the time of the default sparse solver in these transients
.option klu
.option num_threads=1

.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice
.csparam vsup = {vdd}
.param wake_part=0

.if (wake_part == 0)

* supplies: slow ramp, fast ramp
vslow vdd1 0 pwl(0 0 10u {vdd})
* The fast ramp has a corner every 10 ns. As one segment it stopped with "timestep too small" on the fast copy's
* pins near its top, at slow_cold with a 5 ns step limit and at ss with bcs passives with the 2 ns one.
vfast vdd2 0 pwl(0 0 9.9u 0 9.91u {0.1*vdd} 9.92u {0.2*vdd} 9.93u {0.3*vdd} 9.94u {0.4*vdd} 9.95u {0.5*vdd} 9.96u {0.6*vdd} 9.97u {0.7*vdd} 9.98u {0.8*vdd} 9.99u {0.9*vdd} 10.00u {1.0*vdd})

* PD held low on the ramps
vpd1 pdin1 0 0
vpd2 pdin2 0 0
rpd1 pdin1 pd1 50
rpd2 pdin2 pd2 50
xinv1 pdb1 pd1 vdd1 0 sg13g2_inv_1
xinv2 pdb2 pd2 vdd2 0 sg13g2_inv_1

* Sequencer copies on the two ramps, powered up in test mode: TEST follows the supply and PD is low, so only the
* bias block's start-up flag can reset the count. CODE is 21 and TCLK low. Each copy has its own PD pin resistor,
* because with the bias copy's PD node shared, the fast ramp stopped at 9.95 us with "timestep too small" on it.
rtest1 vdd1 test1 100
rtest2 vdd2 test2 100
rpds1 pdin1 pds1 100
rpds2 pdin2 pds2 100
rclk1 0 tclk1 100
rclk2 0 tclk2 100
rhigh1 vdd1 high1 100
rhigh2 vdd2 high2 100
rlow1 0 low1 100
rlow2 0 low2 100
xseq1 vdd1 0 high1 low1 high1 low1 high1 test1 tclk1 pds1 startup1 d0_1 d1_1 d2_1 d3_1 d4_1 db0_1 db1_1 db2_1 db3_1
+ db4_1 ten1 tenb1 sel1 selb1 pdbs1 pdis1 tamps_seq
xseq2 vdd2 0 high2 low2 high2 low2 high2 test2 tclk2 pds2 startup2 d0_2 d1_2 d2_2 d3_2 d4_2 db0_2 db1_2 db2_2 db3_2
+ db4_2 ten2 tenb2 sel2 selb2 pdbs2 pdis2 tamps_seq
cw_startup1 startup1 0 5f
cw_startup2 startup2 0 5f

* bias copies; the ramp copies' outputs go into consumer diodes
xb1 vdd1 0 pd1 pdb1 ibuf1 idet1 iat1 vsh1 vsm1 vsl1 startup1 tamps_bias
xb2 vdd2 0 pd2 pdb2 ibuf2 idet2 iat2 vsh2 vsm2 vsl2 startup2 tamps_bias
vm1 ibuf1 nbuf1 0
vm2 ibuf2 nbuf2 0
xd1 nbuf1 nbuf1 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xd2 nbuf2 nbuf2 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xe1 idet1 idet1 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xe2 idet2 idet2 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xa1 iat1 iat1 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xa2 iat2 iat2 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10

.else

* steady supply of the wake copy, with its DAC, buffer and code cells; PD released at 0.5 us
vsteady vdd3 0 {vdd}
vpd3 pdin3 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
rpd3 pdin3 pd3 50
xinv3 pdb3 pd3 vdd3 0 sg13g2_inv_1

* bias copy, its outputs into consumer diodes
xb3 vdd3 0 pd3 pdb3 ibuf3 idet3 iat3 vsh3 vsm3 vsl3 startup3 tamps_bias
vm3 ibuf3 nbuf3 0
xe3 idet3 idet3 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10
xa3 iat3 iat3 0 0 sg13_lv_nmos w=10e-6 l=1e-6 ng=10

* The level strings do not load the core, and no figure reads the ramp copies' VSH and VSM, so only the wake
* copy carries the varactor array. It holds code 16 through kit cells, and its DAC and buffer drive the line,
* so VSH and VSM see the array's bypass and VCTL comes up through its own path.
rc4 vdd3 k4 50
rc0 0 k0 50
xd4 d4 k4 vdd3 0 sg13g2_buf_1
xdb4 db4 k4 vdd3 0 sg13g2_inv_1
xd0 d0 k0 vdd3 0 sg13g2_buf_1
xdb0 db0 k0 vdd3 0 sg13g2_inv_1
xdac3 vdd3 0 pd3 pdb3 d0 d0 d0 d0 d4 db0 db0 db0 db0 db4 vdac3 tamps_dac
xbuf3 vdd3 0 pd3 pdb3 nbuf3 vdac3 vctl3 tamps_buf
xline3 rfin3 rfout3 vctl3 vsh3 vsm3 vsl3 0 tamps_line
rin3 rfin3 0 50
rout3 rfout3 0 50

* estimated wire loads, as in the macro
cw_vdac3 vdac3 0 5f
cw_ibuf3 nbuf3 0 5f
cw_vctl3 vctl3 0 25f
cw_vsh3 vsh3 0 10f
cw_vsm3 vsm3 0 10f
cw_vsl3 vsl3 0 10f


.endif

.control
set num_threads=1

* The wake copy is this deck again, read from the run folder with wake_part = 1 and up to its control section.
* ngspice numbers its circuits newest first, so the wake copy is 1 and the ramps 2 from here on. The shell line
* has no quotes, spaces in an expression or redirection, which ngspice's own parser would take.
shell rm -f startup_wake.cir
shell sed -n -e s/wake_part=0/wake_part=1/ -e /^.control/q -e wstartup_wake.cir run.sp
source startup_wake.cir

* wake copy
save i(vm3) i(vsteady) v(vsh3) v(vsm3) v(vctl3)
* A 2 ns step limit keeps the run with the varactor array short. At tt the current figures moved by under 0.03%
* from an earlier 0.5 ns run with capacitor loads.
tran 0.5n 1.5u 0 2n
let i3 = i(vm3) * 1e6
let idd = -i(vsteady) * 1e6
meas tran wake_min min i3 from=0.65u to=1.5u
meas tran wake_60 min i3 from=0.56u to=1.5u
meas tran wake_final find i3 at=1.5u
meas tran pd_idd avg idd from=0.4u to=0.5u
meas tran on_idd avg idd from=1.4u to=1.5u
meas tran vsh_final find v(vsh3) at=1.5u
meas tran vsm_final find v(vsm3) at=1.5u
meas tran vctl_final find v(vctl3) at=1.5u
set wake_plot = $curplot
setplot const
let wake_min = {$wake_plot}.wake_min
let wake_60 = {$wake_plot}.wake_60
let wake_final = {$wake_plot}.wake_final
let pd_idd = {$wake_plot}.pd_idd
let on_idd = {$wake_plot}.on_idd
let vsh_final = {$wake_plot}.vsh_final
let vsm_final = {$wake_plot}.vsm_final
let vctl_final = {$wake_plot}.vctl_final
destroy all

* ramp copies
setcirc 2
save i(vm1) i(vm2)
save d0_1 d1_1 d2_1 d3_1 d4_1 sel1 d0_2 d1_2 d2_2 d3_2 d4_2 sel2
tran 0.5n 11u 0 2n
let i1 = i(vm1) * 1e6
let i2 = i(vm2) * 1e6

* smallest current from 150 ns after each event to 1 us after it
meas tran slow_min min i1 from=10.15u to=11u
meas tran fast_min min i2 from=10.15u to=11u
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
echo "chain_idd_ua = $&on_idd"
echo "chain_pd_ua = $&pd_idd"
echo "vsh_v = $&vsh_final"
echo "vsm_v = $&vsm_final"
echo "vctl_v = $&vctl_final"

* sequencer state at the end of the run: tree at code 0, follower on VCTL
let last = length(time) - 1
let wrong = 0
foreach node sel1 sel2
  if v($node)[last] < vsup / 2
    let wrong = wrong + 1
  end
end
foreach node d0_1 d1_1 d2_1 d3_1 d4_1 d0_2 d1_2 d2_2 d3_2 d4_2
  if v($node)[last] > vsup / 2
    let wrong = wrong + 1
  end
end
echo "seq_power_up_wrong = $&wrong"
.endc
.end
