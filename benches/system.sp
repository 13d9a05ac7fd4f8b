* TAMPS whole-macro transient: power-up, wake, code 0 then code 31, a 24 GHz burst after each settles
.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice
.include $ROOT/spice/tamps_ctrl.spice
.include $ROOT/spice/tamps.spice
.option num_threads=1

* supply ramp
vdd vdd 0 pwl(0 0 0.2u {vdd})

* 24 GHz bursts at -10 dBm available power from 50 ohm
venv env 0 pwl(0 0 1.5u 0 1.5002u 1 1.5022u 1 1.5024u 0 3.0u 0 3.0002u 1 3.0022u 1 3.0024u 0)
brf rf_s 0 v = 0.2 * v(env) * sin(2 * pi * 24e9 * time)
rsource rf_s rfin 50
rout rfout 0 50
xdut rfin rfout vdd 0 c0 c1 c2 c3 c4 pd test tclk atest vdet tamps
cload_atest atest 0 50p
rload_atest atest 0 1meg
cload_vdet vdet 0 1p

* PD released at 0.5 us; code 0, then 31 from 2 us; logic through 100 ohm with 100 ps edges
vpd pd_s 0 pwl(0 0 0.2u {vdd} 0.5u {vdd} 0.5001u 0)
rpd pd_s pd 100
vcode code_s 0 pwl(0 0 2.0u 0 2.0001u {vdd})
rc0 code_s c0 100
rc1 code_s c1 100
rc2 code_s c2 100
rc3 code_s c3 100
rc4 code_s c4 100
vtest test 0 0
vtclk tclk 0 0

.control
set num_threads=1
save v(rfin) v(rfout) v(xdut.vctl)
tran 0.5n 3.0024u 0 
* delay of the output zero crossing after the input's, late in each burst
meas tran in0 when v(rfin)=0 rise=1 td=1.5017u
meas tran out0 when v(rfout)=0 rise=1 td=$&in0
meas tran in31 when v(rfin)=0 rise=1 td=3.0017u
meas tran out31 when v(rfout)=0 rise=1 td=$&in31
meas tran vctl_code0 find v(xdut.vctl) at=1.5u
meas tran vctl_code31 find v(xdut.vctl) at=3.0u
let shift = ((out31 - in31) - (out0 - in0)) * 24e9 * 360
if shift < 0
  let shift = shift + 360
end
echo "phase_shift_deg = $&shift"
.endc
.end
