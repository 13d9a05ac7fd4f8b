* TAMPS tapered line S-parameters over 32 control levels
.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice

.param vstep = 16m
* a nonzero v0 overrides the replica that places code 0 at the varactor onset
.param v0 = 0

xline rfin rfout vctl vsh 0 tamps_line
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* control level through the buffer's output resistance
vctl ctl 0 0
rctl ctl vctl 1k
cctl vctl 0 25f
vvsh sh 0 0.3
rvsh sh vsh 1k

* replica of the VSS-group finger at about 0.3 uA, as the buffer's replica sets code 0
rrep vrep_top rep 3meg
vrep vrep_top 0 {vdd}
xrep rep rep 0 0 sg13_lv_nmos w=2u l=0.19u ng=1 m=1

* parameters brought into .control
vpar0 par0 0 {v0}
vparstep parstep 0 {vstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
op
let base = v(rep)
let step = v(parstep)
if v(par0) > 0
  let base = v(par0)
end
echo "v0_v = $&base"
shell rm -f line_sp.txt
let k = 0
while k < 32
  let level = base + k * step
  alter vctl dc = level
  sp lin 41 20e9 30e9
  let code = k + 0 * real(frequency)
  wrdata line_sp.txt code S_1_1 S_2_1 S_2_2
  destroy all
  let k = k + 1
end
.endc
.end
