* TAMPS settling of the varactor bias after wake and after full-scale code steps
.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice
.include $ROOT/spice/tamps_ctrl.spice
.include $ROOT/spice/tamps.spice
.option num_threads=1

* supply and ports
vdd vdd 0 {vdd}
rin rfin 0 50
rout rfout 0 50
xdut rfin rfout vdd 0 c0 c1 c2 c3 c4 pd test tclk atest vdet tamps
cload_atest atest 0 50p
rload_atest atest 0 1meg
cload_vdet vdet 0 1p

* logic drive through 100 ohm with 100 ps edges
* PD released at 0.5 us (code 31) and 2.5 us (code 0); codes step 0 to 31 at 4 us and 31 to 0 at 5.5 us
vpd pd_s 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 2.0u 0 2.0001u {vdd} 2.5u {vdd} 2.5001u 0)
rpd pd_s pd 100
vcode code_s 0 pwl(0 {vdd} 2.1u {vdd} 2.1001u 0 4.0u 0 4.0001u {vdd} 5.5u {vdd} 5.5001u 0)
rc0 code_s c0 100
rc1 code_s c1 100
rc2 code_s c2 100
rc3 code_s c3 100
rc4 code_s c4 100
vtest test 0 0
vtclk tclk 0 0

.control
set num_threads=1
save v(xdut.vctl) v(xdut.xline.n0) v(xdut.xline.n5) v(xdut.xline.n6) v(xdut.xline.n11)
tran 2n 7u
linearize v(xdut.vctl) v(xdut.xline.n0) v(xdut.xline.n5) v(xdut.xline.n6) v(xdut.xline.n11)
* error 250 ns after each event against the mean of the last 50 ns of its window, on the 2 ns grid;
* the error 50 ns after the wake at code 0 shows the transient is there to be measured
let wake = 0
let step = 0
let early = 0
foreach node xdut.vctl xdut.xline.n0 xdut.xline.n5 xdut.xline.n6 xdut.xline.n11
  let e = abs(v($node)[375] - mean(v($node)[975,1000]))
  if e > wake
    let wake = e
  end
  let e = abs(v($node)[1375] - mean(v($node)[1975,2000]))
  if e > wake
    let wake = e
  end
  let e = abs(v($node)[1275] - mean(v($node)[1975,2000]))
  if e > early
    let early = e
  end
  let e = abs(v($node)[2125] - mean(v($node)[2725,2750]))
  if e > step
    let step = e
  end
  let e = abs(v($node)[2875] - mean(v($node)[3475,3500]))
  if e > step
    let step = e
  end
end
let wake_mv = wake * 1000
let step_mv = step * 1000
let early_mv = early * 1000
let vctl_code31 = mean(v(xdut.vctl)[975,1000])
let vctl_code0 = mean(v(xdut.vctl)[1975,2000])
echo "wake_err_mv = $&wake_mv"
echo "step_err_mv = $&step_mv"
echo "wake_err_50ns_mv = $&early_mv"
echo "vctl_code31_v = $&vctl_code31"
echo "vctl_code0_v = $&vctl_code0"
.endc
.end
