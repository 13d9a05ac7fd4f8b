* TAMPS test pin against the control node over all 32 codes
* Only the acting blocks run here: the control chain with the varactor array as its load, and the detector.
.include $ROOT/spice/tamps_ctrl.spice
.option num_threads=1
* A looser reltol and step halve the run time; two samples at tt agreed within 0.06 mV with the project-wide
* reltol of 1e-4 and a 10 ns step.
.option reltol=1e-3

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

* codes 0 to 31 in test mode, 0.6 us each from 1 us, through 100 ohm with 100 ps edges
vc0 c0_s 0 pulse(0 {vdd} 1.6u 100p 100p 0.5999u 1.2u)
vc1 c1_s 0 pulse(0 {vdd} 2.2u 100p 100p 1.1999u 2.4u)
vc2 c2_s 0 pulse(0 {vdd} 3.4u 100p 100p 2.3999u 4.8u)
vc3 c3_s 0 pulse(0 {vdd} 5.8u 100p 100p 4.7999u 9.6u)
vc4 c4_s 0 pulse(0 {vdd} 10.6u 100p 100p 9.5999u 19.2u)
rc0 c0_s c0 100
rc1 c1_s c1 100
rc2 c2_s c2 100
rc3 c3_s c3 100
rc4 c4_s c4 100
vtest test_s 0 {vdd}
rtest test_s test 100
vpd pd 0 0
vtclk tclk 0 0

.control
set num_threads=1
save v(vctl) v(atest)
tran 20n 20.2u
linearize v(vctl) v(atest)
* 20 ns before the end of each code's window, on the 20 ns grid
let worst = 0
let code = 0
while code < 32
  let index = floor((1e-6 + (code + 1) * 0.6e-6 - 20e-9) / 20e-9 + 0.5)
  let e = abs(v(atest)[index] - v(vctl)[index])
  if e > worst
    let worst = e
  end
  let code = code + 1
end
let worst_mv = worst * 1000
echo "err_max_mv = $&worst_mv"
.endc
.end
