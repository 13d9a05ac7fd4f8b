* TAMPS varactor bank N0: C(V) and Q at 24 GHz

xvar n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 vctl vsh vsm vsl 0 tamps_var
* raised levels as the bias block sets them
vctl ctl 0 0
rctl ctl vctl 1k
vvsh sh 0 {vdd / 3}
rvsh sh vsh 1k
vvsm sm 0 {vdd * 2 / 9}
rvsm sm vsm 1k
vvsl sl 0 {vdd / 9}
rvsl sl vsl 1k

* probe through 50 ohm; its DC follows VCTL so that R_b carries no current
vprobe src 0 dc 0 ac 1
rprobe src n0 50

.control
set num_threads=1
save n0 src
let npts = 51
let vg = vector(npts) * 0.02
let cap = vector(npts)
let qual = vector(npts)
let i = 0
while i < npts
  let v = vg[i]
  alter vctl dc = v
  alter vprobe dc = v
  ac lin 1 24e9 24e9
  let y = (v(src) - v(n0)) / 50 / v(n0)
  let cap[i] = imag(y) / (2 * pi * 24e9)
  let qual[i] = imag(y) / real(y)
  destroy all
  let i = i + 1
end

* onset: C 5% above its floor (mean of 0 to 40 mV)
let floor = (cap[0] + cap[1] + cap[2]) / 3
let k = 0
while cap[k] < 1.05 * floor
  let k = k + 1
end
let onset = vg[k]
let top = k + 25
let ratio = cap[top] / cap[k]
let qmin = qual[k]
let smax = 0
let j = k
while j < top
  if qual[j] < qmin
    let qmin = qual[j]
  end
  let s = (cap[j + 1] - cap[j]) / 0.02 / (cap[top] - cap[k])
  if s > smax
    let smax = s
  end
  let j = j + 1
end
echo "onset_v = $&onset"
echo "ratio_500mv = $&ratio"
echo "q_min = $&qmin"
echo "cv_slope_max = $&smax"
let conset = cap[k] * 1e15
let ctop = cap[top] * 1e15
echo "c_onset_ff = $&conset"
echo "c_top_ff = $&ctop"
.endc
.end
