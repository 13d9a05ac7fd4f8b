* tamps_dac tree settling and code steps
* KLU takes about half the time of the default sparse solver in these transients
.option klu

vdd vdd 0 {vdd}
rpd pd_src pd 50
vpd pd_src 0 0
xpdinv pdb pd vdd 0 sg13g2_inv_1

* code bits: 50 ohm sources, complements from kit inverters
vcode0 src0 0 pwl(0 0 50000p 0 50100p {vdd} 75000p {vdd} 75100p 0 100000p 0 100100p {vdd} 125000p {vdd} 125100p 0 150000p 0 150100p {vdd} 175000p {vdd} 175100p 0 200000p 0 200100p {vdd} 225000p {vdd} 225100p 0 250000p 0 250100p {vdd} 275000p {vdd} 275100p 0 300000p 0 300100p {vdd} 325000p {vdd} 325100p 0 350000p 0 350100p {vdd} 375000p {vdd} 375100p 0 400000p 0 400100p {vdd} 425000p {vdd} 425100p 0 450000p 0 450100p {vdd} 475000p {vdd} 475100p 0 500000p 0 500100p {vdd} 525000p {vdd} 525100p 0 550000p 0 550100p {vdd} 575000p {vdd} 575100p 0 600000p 0 600100p {vdd} 625000p {vdd} 625100p 0 650000p 0 650100p {vdd} 675000p {vdd} 675100p 0 700000p 0 700100p {vdd} 725000p {vdd} 725100p 0 750000p 0 750100p {vdd} 775000p {vdd} 775100p 0 800000p 0 800100p {vdd} 825000p {vdd} 825100p 0 850000p 0 850100p {vdd} 900000p {vdd} 900100p 0 925000p 0 925100p {vdd})
rcode0 src0 in0 50
xinvb0 db0 in0 vdd 0 sg13g2_inv_1
xinvd0 d0 db0 vdd 0 sg13g2_inv_1
vcode1 src1 0 pwl(0 0 75000p 0 75100p {vdd} 125000p {vdd} 125100p 0 175000p 0 175100p {vdd} 225000p {vdd} 225100p 0 275000p 0 275100p {vdd} 325000p {vdd} 325100p 0 375000p 0 375100p {vdd} 425000p {vdd} 425100p 0 475000p 0 475100p {vdd} 525000p {vdd} 525100p 0 575000p 0 575100p {vdd} 625000p {vdd} 625100p 0 675000p 0 675100p {vdd} 725000p {vdd} 725100p 0 775000p 0 775100p {vdd} 825000p {vdd} 825100p 0 850000p 0 850100p {vdd} 900000p {vdd} 900100p 0 925000p 0 925100p {vdd})
rcode1 src1 in1 50
xinvb1 db1 in1 vdd 0 sg13g2_inv_1
xinvd1 d1 db1 vdd 0 sg13g2_inv_1
vcode2 src2 0 pwl(0 0 125000p 0 125100p {vdd} 225000p {vdd} 225100p 0 325000p 0 325100p {vdd} 425000p {vdd} 425100p 0 525000p 0 525100p {vdd} 625000p {vdd} 625100p 0 725000p 0 725100p {vdd} 825000p {vdd} 825100p 0 850000p 0 850100p {vdd} 900000p {vdd} 900100p 0 925000p 0 925100p {vdd})
rcode2 src2 in2 50
xinvb2 db2 in2 vdd 0 sg13g2_inv_1
xinvd2 d2 db2 vdd 0 sg13g2_inv_1
vcode3 src3 0 pwl(0 0 225000p 0 225100p {vdd} 425000p {vdd} 425100p 0 625000p 0 625100p {vdd} 825000p {vdd} 825100p 0 850000p 0 850100p {vdd} 900000p {vdd} 900100p 0 925000p 0 925100p {vdd})
rcode3 src3 in3 50
xinvb3 db3 in3 vdd 0 sg13g2_inv_1
xinvd3 d3 db3 vdd 0 sg13g2_inv_1
vcode4 src4 0 pwl(0 0 425000p 0 425100p {vdd} 825000p {vdd} 825100p 0 850000p 0 850100p {vdd} 875000p {vdd} 875100p 0 900000p 0 900100p {vdd} 925000p {vdd} 925100p 0)
rcode4 src4 in4 50
xinvb4 db4 in4 vdd 0 sg13g2_inv_1
xinvd4 d4 db4 vdd 0 sg13g2_inv_1

xdac vdd 0 pd pdb d0 d1 d2 d3 d4 db0 db1 db2 db3 db4 vdac tamps_dac
* buffer gate and wiring
cload vdac 0 50f

.control
set num_threads=1
save v(vdac) i(vdd)
tran 50p 950n
meas tran idd avg i(vdd) from=25n to=950n
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* settled level at the end of each hold, from a uniform grid
linearize v(vdac)
let hold = 2.5e-08
let ncodes = 37

let vd = v(vdac)
let grid = 50p
let level = vector(ncodes)
let i = 0
while i < ncodes
  let level[i] = vd[floor(((i + 2) * hold - 0.5n) / grid)]
  let i = i + 1
end

* smallest step over the count 0 to 31
let step_min = 1
let i = 1
while i < 32
  let step = level[i] - level[i - 1]
  if step < step_min
    let step_min = step
  end
  let i = i + 1
end

* time to within 1 mV after every code change
let settle_max = 0
let i = 1
while i < ncodes
  let first = floor((i + 1) * hold / grid)
  let last = floor(((i + 2) * hold - 0.5n) / grid)
  let window = vd[first, last]
  let over = abs(window - level[i]) gt 1m
  let index = over * vector(length(window))
  let settle = (vecmax(index) + 1) * grid
  if settle > settle_max
    let settle_max = settle
  end
  let i = i + 1
end

let vdac0_mv = level[0] * 1000
let vdac31_mv = level[31] * 1000
let step_min_mv = step_min * 1000
let settle_max_ns = settle_max * 1e9
echo "vdac0_mv = $&vdac0_mv"
echo "vdac31_mv = $&vdac31_mv"
echo "step_min_mv = $&step_min_mv"
echo "settle_max_ns = $&settle_max_ns"
.endc
.end
