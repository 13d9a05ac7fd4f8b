* TAMPS test pin against the control node over all 32 codes
* Only the acting blocks run here: the control chain with the varactor array as its load, and the detector.
.include $ROOT/spice/tamps_ctrl.spice
.option num_threads=1
* A looser reltol and step halve the run time; two samples at tt agreed within 0.06 mV with the project-wide
* reltol of 1e-4 and a 10 ns step.
.option reltol=1e-3
.option itl4=100
.option klu method=trap

* supply
vdd vdd 0 {vdd}

* control chain, varactor load and detector
xctrl vdd 0 c0 c1 c2 c3 c4 pd test tclk pdi pdb vctl vsh vsm vsl ib_det vdet atest tamps_ctrl
xvar n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 vctl vsh vsm vsl 0 tamps_var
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
vtest test_s 0 pulse(0 {vdd} 0.99u 1n 1n 30u 60u)
rtest test_s test 100
vtclk tclk_s 0 pulse(0 {vdd} 0.4u 1n 1n 0.299u 0.6u)
rtclk tclk_s tclk 100
vpd pd 0 0

.control
set num_threads=1
save v(vctl) v(atest)
tran 20n 22u
linearize v(vctl) v(atest)
* code 0 ends at the fifth edge after TEST rises (1.0 us + 4 x 0.6 us), code N one period later each;
* each is read 20 ns before its end, on the 20 ns grid
let worst = 0
let code = 0
while code < 32
  let index = floor((1e-6 + (code + 4) * 0.6e-6 - 20e-9) / 20e-9 + 0.5)
  let e = abs(v(atest)[index] - v(vctl)[index])
  if e > worst
    let worst = e
  end
  let code = code + 1
end
let first = floor((1e-6 + 4 * 0.6e-6 - 20e-9) / 20e-9 + 0.5)
let last = floor((1e-6 + 35 * 0.6e-6 - 20e-9) / 20e-9 + 0.5)
let span_mv = (v(vctl)[last] - v(vctl)[first]) * 1000
let worst_mv = worst * 1000
echo "err_max_mv = $&worst_mv"
echo "span_mv = $&span_mv"
.endc
.end
