* TAMPS input P1dB at 24 GHz, codes 0, 16 and 31, whole macro
* KLU takes about half the time of the default sparse solver in these transients
.option klu
.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice
.include $ROOT/spice/tamps_ctrl.spice
.include $ROOT/spice/tamps.spice
.option num_threads=1
.csparam dwell = 0.3n
.csparam tstep = 1p
.csparam window = 125p
.csparam vsup = {vdd}

* supply and the code, set through 100 ohm; VCTL and the levels come from the control chain and bias block
vdd vdd 0 {vdd}
vlow low_s 0 0
vtop top_s 0 0
rc0 low_s c0 100
rc1 low_s c1 100
rc2 low_s c2 100
rc3 low_s c3 100
rc4 top_s c4 100
rpd 0 pd 100
rtest 0 test 100
rtclk 0 tclk 100
xdut rfin rfout vdd 0 c0 c1 c2 c3 c4 pd test tclk atest vdet tamps
rout rfout 0 50
cload_atest atest 0 50p
rload_atest atest 0 1meg
cload_vdet vdet 0 1p

* 24 GHz tone from 50 ohm: -10, 4, 8 and 12 dBm available, 0.3 ns each
.func emf(p) {2 * sqrt(0.1 * pwr(10, p / 10))}
.param dw = 0.3n
venv env 0 pwl(0 {emf(-10)} {dw} {emf(-10)} {dw + 1p} {emf(4)} {2 * dw} {emf(4)}
+ {2 * dw + 1p} {emf(8)} {3 * dw} {emf(8)} {3 * dw + 1p} {emf(12)} {4 * dw} {emf(12)})
vcar car 0 sin(0 1 24g)
brf src 0 v = v(env) * v(car)
rsrc src rfin 50

.control
set num_threads=1
compose levels values -10 4 8 12
compose codes values 0 16 31
let nlevels = length(levels)
let p1db = vector(3)
let peak_at = vector(3)
* Thin-oxide gate limit of the kit's process specification (VGS <= 1.65 V at 125 C): the search ends at the
* last level whose gate peak stays under it.
let limit = 1.65
let tstop = nlevels * dwell
save rfout xdut.xline.n0 xdut.xline.n1 xdut.xline.n2 xdut.xline.n3 xdut.xline.n4 xdut.xline.n5 xdut.xline.n6
+ xdut.xline.n7 xdut.xline.n8 xdut.xline.n9 xdut.xline.n10 xdut.xline.n11
let c = 0
while c < 3
  let low = 0
  let top = 0
  if codes[c] >= 16
    let top = vsup
  end
  if codes[c] = 31
    let low = vsup
  end
  alter vlow dc = low
  alter vtop dc = top
  tran $&tstep $&tstop 0 4p
  linearize
  let gain = vector(nlevels)
  let peak = vector(nlevels)
  let k = 0
  while k < nlevels
    * RFOUT's amplitude by correlation with the carrier over the last three cycles of each level
    let i1 = floor((k + 1) * dwell / tstep) - 1
    let i0 = i1 - floor(window / tstep) + 1
    let w0 = floor(k * dwell / tstep)
    let span = time[i0,i1]
    let out = v(rfout)[i0,i1]
    let in_phase = mean(out * cos(2 * pi * 24e9 * span))
    let quadrature = mean(out * sin(2 * pi * 24e9 * span))
    let swing = 2 * sqrt(in_phase ^ 2 + quadrature ^ 2)
    let gain[k] = 20 * log10(swing / sqrt(0.1 * 10 ^ (levels[k] / 10)))
    let top_node = 0
    foreach node n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11
      let high = vecmax(abs(v(xdut.xline.$node)[w0,i1]))
      if high > top_node
        let top_node = high
      end
    end
    let peak[k] = top_node
    let k = k + 1
  end

  * compression against the -10 dBm gain, over the levels under the gate limit
  let drop = gain[0] - gain
  let found = 0
  let last = 0
  let k = 1
  while k < nlevels
    if found = 0
      if peak[k] < limit
        let last = k
        if drop[k] >= 1
          let p1db[c] = levels[k - 1] + (1 - drop[k - 1]) / (drop[k] - drop[k - 1]) * (levels[k] - levels[k - 1])
          let peak_at[c] = peak[k]
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  let code = codes[c]
  if found = 0
    let p1db[c] = levels[last]
    let peak_at[c] = peak[last]
    let bound = p1db[c]
    echo "code $&code: no 1 dB compression below the gate limit, so its P1dB is at least $&bound dBm"
  end
  let small = gain[0]
  let point = p1db[c]
  let gate = peak_at[c]
  echo "code $&code: small-signal gain $&small dB, P1dB $&point dBm, gate peak $&gate V"
  destroy all
  let c = c + 1
end

let worst = 0
if p1db[1] < p1db[worst]
  let worst = 1
end
if p1db[2] < p1db[worst]
  let worst = 2
end
let ip1 = p1db[worst]
let wcode = codes[worst]
let gpeak = peak_at[worst]
echo "ip1db_dbm = $&ip1"
echo "ip1db_code = $&wcode"
echo "gate_peak_v = $&gpeak"
.endc
.end
