* TAMPS varactor banks N0 and N5: C(V) and Q at 24 GHz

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

* 50 ohm ports on N0 and N5; their DC follows VCTL so that R_b carries no current. One sp analysis a bias point
* gives each node's admittance with the other port as its 50 ohm load, which took two ac analyses a point before.
vprobe0 n0 0 dc 0 ac 1 portnum 1 z0 50
vprobe5 n5 0 dc 0 ac 0 portnum 2 z0 50

* KLU solves the RC-extracted array about six times faster than the default solver, with the same figures to
* five digits (tt, one run each)
.option klu

.control
set num_threads=1
let npts = 51
let vg = vector(npts) * 0.02
let cap0 = vector(npts)
let qual0 = vector(npts)
let cap5 = vector(npts)
let qual5 = vector(npts)
* the sweep stops 25 steps above the onset (C 5% above its floor, the mean of 0 to 40 mV, at N0)
let k = npts
let i = 0
while i < npts
  if i > k + 25
    break
  end
  let v = vg[i]
  alter vctl dc = v
  alter vprobe0 dc = v
  alter vprobe5 dc = v

  sp lin 1 24e9 24e9
  let y = (1 - S_1_1) / (1 + S_1_1) / 50
  let cap0[i] = imag(y) / (2 * pi * 24e9)
  let qual0[i] = imag(y) / real(y)
  let y = (1 - S_2_2) / (1 + S_2_2) / 50
  let cap5[i] = imag(y) / (2 * pi * 24e9)
  let qual5[i] = imag(y) / real(y)
  destroy all
  if i > 1
    let floor = (cap0[0] + cap0[1] + cap0[2]) / 3
    if cap0[i] >= 1.05 * floor
      if k > i
        let k = i
      end
    end
  end
  let i = i + 1
end

let onset = vg[k]
let top = k + 25
let ratio = cap0[top] / cap0[k]
let ratio5 = cap5[top] / cap5[k]

* lowest Q of each bank over the range, and the steepest C(V) of N0
let q0 = qual0[k]
let q5 = qual5[k]
let smax = 0
let j = k
while j < top
  if qual0[j] < q0
    let q0 = qual0[j]
  end
  if qual5[j] < q5
    let q5 = qual5[j]
  end
  let s = (cap0[j + 1] - cap0[j]) / 0.02 / (cap0[top] - cap0[k])
  if s > smax
    let smax = s
  end
  let j = j + 1
end
if qual0[top] < q0
  let q0 = qual0[top]
end
if qual5[top] < q5
  let q5 = qual5[top]
end
let qmin = q0
if q5 < qmin
  let qmin = q5
end
echo "onset_v = $&onset"
echo "ratio_500mv = $&ratio"
echo "q_min = $&qmin"
echo "q_min_n0 = $&q0"
echo "q_min_n5 = $&q5"
echo "cv_slope_max = $&smax"
let conset = cap0[k] * 1e15
let ctop = cap0[top] * 1e15
let conset5 = cap5[k] * 1e15
let ctop5 = cap5[top] * 1e15
echo "c_onset_ff = $&conset"
echo "c_top_ff = $&ctop"
echo "ratio_500mv_n5 = $&ratio5"
echo "c_onset_n5_ff = $&conset5"
echo "c_top_n5_ff = $&ctop5"
.endc
.end
