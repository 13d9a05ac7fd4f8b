* TAMPS line input P1dB at 24 GHz, code 31
* KLU takes about half the time of the default sparse solver in these transients
.option klu
.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice

xline rfin rfout vctl vsh vsm vsl 0 tamps_line
rload rfout 0 50


* control at code 31 through the buffer's output resistance, set from the replica below
vctl ctl 0 0
rctl ctl vctl 1k
cctl vctl 0 25f
* raised levels as the bias block sets them
vvsh sh 0 {vdd / 3}
rvsh sh vsh 1k
vvsm sm 0 {vdd * 2 / 9}
rvsm sm vsm 1k
vvsl sl 0 {vdd / 9}
rvsl sl vsl 1k
rrep vrep_top rep 3meg
vrep vrep_top 0 {vdd}
xrep rep rep 0 0 sg13_lv_nmos w=2u l=0.19u ng=1 m=1

* 24 GHz tone from 50 ohm: -8, 0, 4, 8, 12 dBm available, 0.6 ns each
.func emf(p) {2 * sqrt(0.1 * pwr(10, p / 10))}
.param dwell = 0.6n
venv env 0 pwl(0 {emf(-8)} {dwell} {emf(-8)} {dwell + 1p} {emf(0)} {2 * dwell} {emf(0)}
+ {2 * dwell + 1p} {emf(4)} {3 * dwell} {emf(4)} {3 * dwell + 1p} {emf(8)} {4 * dwell} {emf(8)}
+ {4 * dwell + 1p} {emf(12)} {5 * dwell} {emf(12)})
vcar car 0 sin(0 1 24g)
brf src 0 v = v(env) * v(car)
rsrc src rfin 50

.control
set num_threads=1
op
let code31 = v(rep) + 31 * 0.016
alter vctl dc = code31
save rfout xline.n0 xline.n1 xline.n2
tran 3p 3n 0 3p
compose levels values -8 0 4 8 12
let gain = vector(5)
let k = 0
while k < 5
  let t1 = (k + 1) * 0.6n
  let t0 = t1 - 0.25n
  meas tran hi max v(rfout) from=$&t0 to=$&t1
  meas tran lo min v(rfout) from=$&t0 to=$&t1
  let vin = sqrt(0.1 * 10 ^ (levels[k] / 10))
  let gain[k] = 20 * log10((hi - lo) / 2 / vin)
  let k = k + 1
end
let drop = gain[0] - gain
let gsmall = gain[0]
echo "gain_small_db = $&gsmall"
let found = 0
let k = 1
while k < 5
  if found = 0
    if drop[k] >= 1
      let p1 = levels[k - 1] + (1 - drop[k - 1]) / (drop[k] - drop[k - 1]) * (levels[k] - levels[k - 1])
      let found = 1
    end
  end
  let k = k + 1
end
if found = 1
  echo "ip1db_dbm = $&p1"
else
  echo "no 1 dB compression up to 12 dBm; ip1db_dbm is the highest level tried"
  echo "ip1db_dbm = 12"
end
meas tran g0 max v(xline.n0) from=0.8n to=1.2n
meas tran g1 max v(xline.n1) from=0.8n to=1.2n
meas tran g2 max v(xline.n2) from=0.8n to=1.2n
let gpeak = max(max(g0, g1), g2)
echo "gate_peak_v = $&gpeak"
.endc
.end
