* TAMPS input P1dB at 24 GHz, codes 0, 16 and 31, whole macro
* As in the sparam bench, the macro is two circuits of this deck: the control chain, sequencer and detector
* (rf_part = 0), whose op sets VCTL, the levels and the detector's bias at each code, and the RF path (rf_part = 1),
* biased from it, which carries the tone. At DC this is exact, because the varactor gates and the groups' sources
* draw no current; the chain is far too slow to follow the 1.2 ns that the tone lasts.
.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice
.include $ROOT/spice/tamps_ctrl.spice
.option num_threads=1
.option noopiter
.param rf_part=0
.csparam dwell = 0.3n
.csparam tstep = 1p
.csparam window = 125p
.csparam vsup = {vdd}

* supply
vdd vdd 0 {vdd}

.if (rf_part == 0)

* control chain and detector, wired as in tamps
xctrl vdd 0 c0 c1 c2 c3 c4 pd test tclk pdi pdb vctl vsh vsm vsl ib_det vdet atest tamps_ctrl
vib_det ib_det ib_det_in 0
xdet vdd 0 pdi pdb ib_det_in rfout vdet tamps_det
cw_vctl vctl 0 25f
cw_vsh vsh 0 10f
cw_vsm vsm 0 10f
cw_vsl vsl 0 10f
cw_idet ib_det 0 5f
rout rfout 0 50
cload_atest atest 0 50p
rload_atest atest 0 1meg
cload_vdet vdet 0 1p

* the code, set through 100 ohm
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

.else

* line and detector, wired as in tamps, with the output port
xline rfin rfout vctl vsh vsm vsl 0 tamps_line
xdet vdd 0 pdi pdb ib_det rfout vdet tamps_det
cw_vctl vctl 0 25f
cw_vsh vsh 0 10f
cw_vsm vsm 0 10f
cw_vsl vsl 0 10f
cw_idet ib_det 0 5f
rout rfout 0 50
cload_vdet vdet 0 1p

* bias from the control chain's op at the same code
vctl_op vctl 0 0
vsh_op vsh 0 0
vsm_op vsm 0 0
vsl_op vsl 0 0
vpdi_op pdi 0 0
vpdb_op pdb 0 0
ib_det_op 0 ib_det 0

* 24 GHz tone from 50 ohm: -10, 4, 8 and 12 dBm available, 0.3 ns each
.func emf(p) {2 * sqrt(0.1 * pwr(10, p / 10))}
.param dw = 0.3n
venv env 0 pwl(0 {emf(-10)} {dw} {emf(-10)} {dw + 1p} {emf(4)} {2 * dw} {emf(4)}
+ {2 * dw + 1p} {emf(8)} {3 * dw} {emf(8)} {3 * dw + 1p} {emf(12)} {4 * dw} {emf(12)})
vcar car 0 sin(0 1 24g)
brf src 0 v = v(env) * v(car)
rsrc src rfin 50

.endif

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

* The RF circuit is this deck again, read from the run folder with rf_part = 1 and up to its control section.
* ngspice numbers its circuits newest first, so the RF circuit is 1 and the control chain 2 from here on. The
* shell line has no quotes, spaces in an expression or redirection, which ngspice's own parser would take.
shell rm -f p1db_rf.cir
shell sed -n -e s/rf_part=0/rf_part=1/ -e /^.control/q -e wp1db_rf.cir run.sp
source p1db_rf.cir
save rfout xline.n0 xline.n1 xline.n2 xline.n3 xline.n4 xline.n5 xline.n6 xline.n7 xline.n8 xline.n9 xline.n10
+ xline.n11

* KLU with source stepping for the RF circuit's op, whose gmin stepping stalls on KLU; the chain keeps the
* default solver and gmin stepping, which the whole macro's op had at every corner
option klu gminsteps=0
setcirc 2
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

  * control chain
  alter vlow dc = low
  alter vtop dc = top
  op
  set chain_plot = $curplot
  setplot const
  let bias_vctl = {$chain_plot}.v(vctl)
  let bias_vsh = {$chain_plot}.v(vsh)
  let bias_vsm = {$chain_plot}.v(vsm)
  let bias_vsl = {$chain_plot}.v(vsl)
  let bias_pdi = {$chain_plot}.v(pdi)
  let bias_pdb = {$chain_plot}.v(pdb)
  let bias_idet = {$chain_plot}.i(vib_det)
  destroy all

  * RF path
  setcirc 1
  alter vctl_op dc = bias_vctl
  alter vsh_op dc = bias_vsh
  alter vsm_op dc = bias_vsm
  alter vsl_op dc = bias_vsl
  alter vpdi_op dc = bias_pdi
  alter vpdb_op dc = bias_pdb
  alter ib_det_op dc = bias_idet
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
      let high = vecmax(abs(v(xline.$node)[w0,i1]))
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
  setcirc 2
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
