* TAMPS settling of the varactor bias after wake and after full-scale code steps
* KLU takes about half the time of the default sparse solver in these transients
.option klu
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
* PD released at 0.5 us (code 31) and 2.0 us (code 0); codes step 0 to 31 at 3 us and 31 to 0 at 4 us;
* each event has 1 us to settle
vpd pd_s 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 1.5u 0 1.5001u {vdd} 2.0u {vdd} 2.0001u 0)
rpd pd_s pd 100
vcode code_s 0 pwl(0 {vdd} 1.6u {vdd} 1.6001u 0 3.0u 0 3.0001u {vdd} 4.0u {vdd} 4.0001u 0)
rc0 code_s c0 100
rc1 code_s c1 100
rc2 code_s c2 100
rc3 code_s c3 100
rc4 code_s c4 100
vtest test 0 0
vtclk tclk 0 0

.control
set num_threads=1
save v(xdut.vctl) v(xdut.vsh) v(xdut.vsm) v(xdut.xline.n0) v(xdut.xline.n5) v(xdut.xline.n6) v(xdut.xline.n11)
save v(xdut.vsl) v(xdut.xline.xvar.sl0) v(xdut.xline.xvar.sm0) v(xdut.xline.xvar.sh0)
save v(xdut.xline.xvar.sl5) v(xdut.xline.xvar.sm5) v(xdut.xline.xvar.sh5)
tran 2n 5u
linearize

* bias of every varactor group: gate to source and drain, at an end node and a middle node
let vctl = v(xdut.vctl)
let end_vss = v(xdut.xline.n0)
let end_vsl = v(xdut.xline.n0) - v(xdut.xline.xvar.sl0)
let end_vsm = v(xdut.xline.n0) - v(xdut.xline.xvar.sm0)
let end_vsh = v(xdut.xline.n0) - v(xdut.xline.xvar.sh0)
let mid_vss = v(xdut.xline.n5)
let mid_vsl = v(xdut.xline.n5) - v(xdut.xline.xvar.sl5)
let mid_vsm = v(xdut.xline.n5) - v(xdut.xline.xvar.sm5)
let mid_vsh = v(xdut.xline.n5) - v(xdut.xline.xvar.sh5)
let far_mid = v(xdut.xline.n6)
let far_end = v(xdut.xline.n11)
let level_vsh = v(xdut.vsh)
let level_vsm = v(xdut.vsm)
let level_vsl = v(xdut.vsl)

* error 250 ns after each event against the mean of the last 50 ns of its window, on the 2 ns grid;
* the error 50 ns after the wake at code 0 shows the transient is there to be measured
let wake = 0
let step = 0
let early = 0
foreach bias vctl end_vss end_vsl end_vsm end_vsh mid_vss mid_vsl mid_vsm mid_vsh far_mid far_end
  let trace = $bias
  let e = abs(trace[375] - mean(trace[725,750]))
  if e > wake
    let wake = e
  end
  let e = abs(trace[1125] - mean(trace[1475,1500]))
  if e > wake
    let wake = e
  end
  let e = abs(trace[1625] - mean(trace[1975,2000]))
  if e > step
    let step = e
  end
  let e = abs(trace[2125] - mean(trace[2475,2500]))
  if e > step
    let step = e
  end
  let e = abs(trace[1025] - mean(trace[1475,1500]))
  if e > early
    let early = e
  end
end

* the levels alone, for the bias block
let levels = 0
foreach level level_vsh level_vsm level_vsl
  let trace = $level
  let e = abs(trace[375] - mean(trace[725,750]))
  if e > levels
    let levels = e
  end
  let e = abs(trace[1125] - mean(trace[1475,1500]))
  if e > levels
    let levels = e
  end
  let e = abs(trace[1625] - mean(trace[1975,2000]))
  if e > levels
    let levels = e
  end
  let e = abs(trace[2125] - mean(trace[2475,2500]))
  if e > levels
    let levels = e
  end
end
let wake_mv = wake * 1000
let step_mv = step * 1000
let early_mv = early * 1000
let levels_mv = levels * 1000
let vctl_code31 = mean(vctl[725,750])
let vctl_code0 = mean(vctl[1475,1500])
echo "wake_err_mv = $&wake_mv"
echo "step_err_mv = $&step_mv"
echo "wake_err_50ns_mv = $&early_mv"
echo "level_err_mv = $&levels_mv"
echo "vctl_code31_v = $&vctl_code31"
echo "vctl_code0_v = $&vctl_code0"

* VCTL from 100 ns before the wake to code 31 and before the step from 0 to 31, for the datasheet
set wr_singlescale
set wr_vecnames
set settle_plot = $curplot
let wake_time = time[200,750] - time[250]
let wake_vctl = vctl[200,750]
let step_time = time[1450,2000] - time[1500]
let step_vctl = vctl[1450,2000]
setplot new
let time = {$settle_plot}.wake_time
let vctl = {$settle_plot}.wake_vctl
setscale time
wrdata settle_wake.txt vctl
let time = {$settle_plot}.step_time
let vctl = {$settle_plot}.step_vctl
setscale time
wrdata settle_step.txt vctl
setplot $settle_plot
.endc
.end
