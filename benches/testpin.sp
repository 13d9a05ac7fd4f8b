* TAMPS test pin against the control node over all 32 codes
* Only the acting blocks run here: the control chain with a load that stands in for the varactor array, and the
* detector. A tester enters test mode from normal mode and clocks TCLK through the sequencer.
.include $ROOT/spice/tamps_ctrl.spice
.option num_threads=1
* Gear on KLU at reltol 1e-3 instead of the project's 1e-4. Nearly all the time goes into the sequencer's
* switching at the clock edges, and the looser tolerance took about a third of it off with the errors the same
* within 0.004 mV. With trtol raised to 20 as well, two of three runs at slow_cold stopped with "timestep too small"
* (design notes, "Test-pin bench time, third pass").
.option klu
.option reltol=1e-3

* Stand-in for the varactor array (tamps_var), since with its 700 NQS fingers one run took about 6 CPU minutes and
* the row asks for 30: each line node's bias resistor as drawn, with the node's fingers at their extracted mid-range
* capacitance (2.99 fF a finger, varactor bench at tt, plus the strip's extracted wiring of that node) as one
* capacitor, and each bias line's twelve bypass cmims with their twelve 9.5 um feeds as one cmim of the same area
* behind one rppd twelve times as wide. This bench judges ATEST against VCTL 0.58 us after each step; without
* mismatch the stand-in of the first layout read the same error as that extracted array within 0.003 mV at tt and
* slow_cold (see the design notes), and the settle bench runs the array.
.subckt var_load vctl vsh vsm vsl vss
xrb0 vctl n0 vss rppd w=0.5e-6 l=47e-6 m=1 b=0
xrb1 vctl n1 vss rppd w=0.5e-6 l=47e-6 m=1 b=0
xrb2 vctl n2 vss rppd w=0.5e-6 l=47e-6 m=1 b=0
xrb3 vctl n3 vss rppd w=0.5e-6 l=47e-6 m=1 b=0
xrb4 vctl n4 vss rppd w=0.5e-6 l=47e-6 m=1 b=0
xrb5 vctl n5 vss rppd w=0.5e-6 l=47e-6 m=1 b=0
xrb6 vctl n6 vss rppd w=0.5e-6 l=47e-6 m=1 b=0
xrb7 vctl n7 vss rppd w=0.5e-6 l=47e-6 m=1 b=0
xrb8 vctl n8 vss rppd w=0.5e-6 l=47e-6 m=1 b=0
xrb9 vctl n9 vss rppd w=0.5e-6 l=47e-6 m=1 b=0
xrb10 vctl n10 vss rppd w=0.5e-6 l=47e-6 m=1 b=0
xrb11 vctl n11 vss rppd w=0.5e-6 l=47e-6 m=1 b=0
* 20, 44, 54, 65, 80 and 87 fingers from each end, with 15.1, 32.9, 63.8, 68.8, 77.9 and 85.4 fF of wiring
cn0 n0 vss 74.9f
cn1 n1 vss 164.4f
cn2 n2 vss 225.2f
cn3 n3 vss 263.1f
cn4 n4 vss 317.1f
cn5 n5 vss 345.5f
cn6 n6 vss 345.5f
cn7 n7 vss 317.1f
cn8 n8 vss 263.1f
cn9 n9 vss 225.2f
cn10 n10 vss 164.4f
cn11 n11 vss 74.9f
* bypass cmims of 5504, 5546 and 5592 um2 in all on VSL, VSM and VSH
xrsl vsl sl vss rppd w=6e-6 l=9.5e-6 m=1 b=0
xrsm vsm sm vss rppd w=6e-6 l=9.5e-6 m=1 b=0
xrsh vsh sh vss rppd w=6e-6 l=9.5e-6 m=1 b=0
xcbl sl vss cap_cmim w=74.2e-6 l=74.2e-6 m=1
xcbm sm vss cap_cmim w=74.5e-6 l=74.5e-6 m=1
xcbh sh vss cap_cmim w=74.8e-6 l=74.8e-6 m=1
.ends var_load

* supply
vdd vdd 0 {vdd}

* control chain, array stand-in and detector
xctrl vdd 0 c0 c1 c2 c3 c4 pd test tclk pdi pdb vctl vsh vsm vsl ib_det vdet atest tamps_ctrl
xvar vctl vsh vsm vsl 0 var_load
xdet vdd 0 pdi pdb ib_det rfout vdet tamps_det
rout rfout 0 50
cw_vctl vctl 0 25f
cw_vsh vsh 0 10f
cw_vsm vsm 0 10f
cw_vsl vsl 0 10f

* tester load
cload_atest atest 0 50p
rload_atest atest 0 1meg

* Normal mode at code 21 from the operating point. TEST rises at 0.99 us, 10 ns before a TCLK edge, which
* leaves code 0 the shortest window that the sequencer allows (four periods). TCLK runs at 0.6 us from 0.4 us, so its edges fall
* on the 20 ns grid. Every pin is driven through 100 ohm with 1 ns edges.
vc0 c0_s 0 {vdd}
vc1 c1_s 0 0
vc2 c2_s 0 {vdd}
vc3 c3_s 0 0
vc4 c4_s 0 {vdd}
rc0 c0_s c0 100
rc1 c1_s c1 100
rc2 c2_s c2 100
rc3 c3_s c3 100
rc4 c4_s c4 100
* TEST and TCLK are piecewise-linear ramps with a corner every 0.2 ns of each 1 ns edge, every corner written out
* as its own point (TCLK from benches/tester_clock.py, by make netlist). With a periodic pulse or a pwl with r=,
* the run stopped with "timestep too small" at random edges, where a Newton iterate of the kit's MOS model went to
* NaN; with every corner written out, 30 of 30 runs ran through (see the design notes).
vtest test_s 0 pwl(0 0 990n 0 990.2n {0.2*vdd} 990.4n {0.4*vdd} 990.6n {0.6*vdd} 990.8n {0.8*vdd} 991n {vdd})
rtest test_s test 100
.include $ROOT/build/benches/testpin_clock.spice
rtclk tclk_s tclk 100
vpd pd 0 0

.control
set num_threads=1
save v(vdd) v(vctl) v(atest) v(xctrl.d0) v(xctrl.d1) v(xctrl.d2) v(xctrl.d3) v(xctrl.d4)
tran 20n 22u

* a run that stopped early prints no figure, so that signoff fails it
let reached = time[length(time) - 1]
if reached < 21.99e-6
  echo "testpin: the transient stopped at $&reached s"
  quit 1
end
linearize v(vdd) v(vctl) v(atest) v(xctrl.d0) v(xctrl.d1) v(xctrl.d2) v(xctrl.d3) v(xctrl.d4)

* Code on the DAC tree. A tree bit more than 10% of VDD away from its rail is taken as wrong, so a stalled or
* slow edge counts as an error. A tree net that was not saved leaves the code undefined and fails the run.
let tree = -1
let undecided = -1
let tree = (v(xctrl.d0) gt 0.5 * v(vdd)) + 2 * (v(xctrl.d1) gt 0.5 * v(vdd)) + 4 * (v(xctrl.d2) gt 0.5 * v(vdd))
+ + 8 * (v(xctrl.d3) gt 0.5 * v(vdd)) + 16 * (v(xctrl.d4) gt 0.5 * v(vdd))
let undecided = 0
foreach bit 0 1 2 3 4
  let undecided = undecided + (v(xctrl.d$bit) gt 0.1 * v(vdd)) * (v(xctrl.d$bit) lt 0.9 * v(vdd))
end
if length(tree) < length(time) or length(undecided) < length(time)
  echo "testpin: the DAC tree bits were not read"
  quit 1
end

* code 0 ends at the fifth edge after TEST rises (1.0 us + 4 x 0.6 us), code N one period later each;
* each is read 20 ns before its end, on the 20 ns grid
let worst = 0
let code_errors = 0
let code = 0
while code < 32
  let index = floor((1e-6 + (code + 4) * 0.6e-6 - 20e-9) / 20e-9 + 0.5)
  let e = abs(v(atest)[index] - v(vctl)[index])
  if e > worst
    let worst = e
  end
  if tree[index] ne code or undecided[index] > 0
    let code_errors = code_errors + 1
  end
  let code = code + 1
end
let first = floor((1e-6 + 4 * 0.6e-6 - 20e-9) / 20e-9 + 0.5)
let last = floor((1e-6 + 35 * 0.6e-6 - 20e-9) / 20e-9 + 0.5)
let span_mv = (v(vctl)[last] - v(vctl)[first]) * 1000
let worst_mv = worst * 1000
echo "err_max_mv = $&worst_mv"
echo "span_mv = $&span_mv"
echo "code_errors = $&code_errors"
.endc
.end
