* TAMPS whole-macro transient: power-up, wake, code 0 then code 31, 24 GHz bursts before and after the step
* KLU takes about half the time of the default sparse solver in these transients
.option klu
.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice
.include $ROOT/spice/tamps_ctrl.spice
.include $ROOT/spice/tamps.spice
.option num_threads=1

* supply ramp
vdd vdd 0 pwl(0 0 0.2u {vdd})

* 24 GHz bursts at -10 dBm available power from 50 ohm. Each burst is read from 0.2 ns after its envelope is up,
* where the phase is within 0.01 deg of its value 1 ns later, and costs about 1350 time points a nanosecond, most of
* this run.
venv env 0 pwl(0 0 2u 0 2.0002u 1 2.0011u 1 2.0013u 0 2.75u 0 2.7502u 1 2.7511u 1 2.7513u 0 3.5u 0 3.5002u 1 3.5011u 1 3.5013u 0)
brf rf_s 0 v = 0.2 * v(env) * sin(2 * pi * 24e9 * time)
rsource rf_s rfin 50
rout rfout 0 50
xdut rfin rfout vdd 0 c0 c1 c2 c3 c4 pd test tclk atest vdet tamps
cload_atest atest 0 50p
rload_atest atest 0 1meg
cload_vdet vdet 0 1p

* RFOUT against the generator's own time base, for the phase after the step
bouti outi 0 v = v(rfout) * cos(2 * pi * 24e9 * time)
boutq outq 0 v = v(rfout) * sin(2 * pi * 24e9 * time)

* PD released at 0.5 us; code 0, then 31 from 2.5 us; logic through 100 ohm with 100 ps edges.
* Bursts at 2 us (code 0), 2.75 us (250 ns after the step) and 3.5 us (code 31, settled).
vpd pd_s 0 pwl(0 0 0.2u {vdd} 0.5u {vdd} 0.5001u 0)
rpd pd_s pd 100
vcode code_s 0 pwl(0 0 2.5u 0 2.5001u {vdd})
rc0 code_s c0 100
rc1 code_s c1 100
rc2 code_s c2 100
rc3 code_s c3 100
rc4 code_s c4 100
vtest test 0 0
vtclk tclk 0 0

.control
set num_threads=1
save v(rfin) v(rfout) v(outi) v(outq) v(xdut.vctl) v(xdut.vsh) v(xdut.vsm)
tran 5n 3.5013u
* phase of each burst by correlation with the generator's cosine and sine over 12 cycles; a single zero crossing
* resolves only about 1 ps here, which is 8.6 deg at 24 GHz
meas tran code0_i integ v(outi) from=2.0004u to=2.0009u
meas tran code0_q integ v(outq) from=2.0004u to=2.0009u
meas tran code31_i integ v(outi) from=3.5004u to=3.5009u
meas tran code31_q integ v(outq) from=3.5004u to=3.5009u
meas tran vctl_code0 find v(xdut.vctl) at=2u
meas tran vctl_code31 find v(xdut.vctl) at=3.5u
meas tran vsh_code0 find v(xdut.vsh) at=2u
meas tran vsh_250ns find v(xdut.vsh) at=2.75u
meas tran vsh_code31 find v(xdut.vsh) at=3.5u
* RFOUT = A sin(wt - phi), so phi is the angle of Q - jI; code 31 lags code 0
let phase0 = 180 / pi * ph(code0_q + j(-code0_i))
let phase31 = 180 / pi * ph(code31_q + j(-code31_i))
let shift = phase31 - phase0
if shift < 0
  let shift = shift + 360
end
echo "phase_shift_deg = $&shift"
* phase 250 ns after the full-scale step against its settled value, from RFOUT correlated over 12 cycles,
* which is far less sensitive to the time step than a single zero crossing
meas tran early_i integ v(outi) from=2.7504u to=2.7509u
meas tran early_q integ v(outq) from=2.7504u to=2.7509u
meas tran late_i integ v(outi) from=3.5004u to=3.5009u
meas tran late_q integ v(outq) from=3.5004u to=3.5009u
let cross = early_q * late_i - early_i * late_q
let dot = early_i * late_i + early_q * late_q
let settle_err = abs(180 / pi * atan(cross / dot))
echo "phase_err_250ns_deg = $&settle_err"
.endc
.end
