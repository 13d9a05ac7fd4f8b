* TAMPS supply power, normal operation then power-down
* KLU takes about half the time of the default sparse solver in these transients
.option klu
.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice
.include $ROOT/spice/tamps_ctrl.spice
.include $ROOT/spice/tamps.spice
.option num_threads=1
* The op goes straight to gmin stepping, which the macro's op needs anyway.
.option noopiter

* supply and ports
vdd vdd 0 {vdd}
rin rfin 0 50
rout rfout 0 50
xdut rfin rfout vdd 0 c0 c1 c2 c3 c4 pd test tclk atest vdet tamps
cload_atest atest 0 50p
rload_atest atest 0 1meg
cload_vdet vdet 0 1p

* mid code 21 (10101), test mode off, power-down asserted at 3 us
vhi hi 0 {vdd}
vlo lo 0 0
rc0 hi c0 100
rc1 lo c1 100
rc2 hi c2 100
rc3 lo c3 100
rc4 hi c4 100
vpd pd_s 0 pwl(0 0 3u 0 3.0001u {vdd})
rpd pd_s pd 100
rtest lo test 100
rtclk lo tclk 100

.control
set num_threads=1
save i(vdd) v(vdd)
* Both figures are averages over a microsecond of steady current, so the step may grow to 50 ns away from
* the PD edge. That edge still gets the small steps that the error control asks for.
tran 5n 6u 0 50n
meas tran iactive avg i(vdd) from=2u to=3u
meas tran ipd avg i(vdd) from=5u to=6u
meas tran vsupply avg v(vdd) from=2u to=3u
let active = -iactive * vsupply * 1000
let pd = -ipd * 1e6
echo "active_mw = $&active"
echo "pd_ua = $&pd"
.endc
.end
