* TAMPS S-parameters of the whole macro at every code, 20 to 30 GHz
* The macro is simulated as two circuits of this one deck. With rf_part = 0 it is the control chain, sequencer
* and detector, whose op sets VCTL, the three levels and the detector's bias at each code. With rf_part = 1 it is
* every element on the RF path (DC blocks, inductors, the array, the detector with its bias, the wire loads), biased
* from that op. At DC this is exact, because the varactor gates and the groups' sources draw no current. The whole
* macro's op spends over 200 iterations of gmin stepping on the sequencer's gates while it factors all of the
* extracted array's equations each time.
.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice
.include $ROOT/spice/tamps_ctrl.spice
.option num_threads=1
* Each op goes straight to its stepping, which the chain's ops need anyway
.option noopiter
.param rf_part=0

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

* output port's DC path and the pin loads
rport rfout 0 50
cload_atest atest 0 50p
rload_atest atest 0 1meg
cload_vdet vdet 0 1p

* code pins through 100 ohm, test mode and power-down off
vc0 c0_s 0 0
vc1 c1_s 0 0
vc2 c2_s 0 0
vc3 c3_s 0 0
vc4 c4_s 0 0
rc0 c0_s c0 100
rc1 c1_s c1 100
rc2 c2_s c2 100
rc3 c3_s c3 100
rc4 c4_s c4 100
vpd pd_s 0 0
rpd pd_s pd 100
vtest test_s 0 0
rtest test_s test 100
vtclk tclk_s 0 0
rtclk tclk_s tclk 100

.else

* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* line and detector, wired as in tamps
xline rfin rfout vctl vsh vsm vsl 0 tamps_line
xdet vdd 0 pdi pdb ib_det rfout vdet tamps_det
cw_vctl vctl 0 25f
cw_vsh vsh 0 10f
cw_vsm vsm 0 10f
cw_vsl vsl 0 10f
cw_idet ib_det 0 5f
cload_vdet vdet 0 1p

* bias from the control chain's op at the same code
vctl_op vctl 0 0
vsh_op vsh 0 0
vsm_op vsm 0 0
vsl_op vsl 0 0
vpdi_op pdi 0 0
vpdb_op pdb 0 0
ib_det_op 0 ib_det 0

.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f sparam_sp.txt sparam_vctl.txt sparam_rf.cir

* The RF circuit is this deck again, read from the run folder with rf_part = 1 and up to its control section.
* ngspice numbers its circuits newest first, so the RF circuit is 1 and the control chain 2 from here on. The
* shell line has no quotes, spaces in an expression or redirection, which ngspice's own parser would take.
shell sed -n -e s/rf_part=0/rf_part=1/ -e /^.control/q -e wsparam_rf.cir run.sp
source sparam_rf.cir

* KLU solves the RF circuit's sp about 30 times faster than the default solver. Its op stalls in gmin stepping
* on KLU (1604 iterations at tt, code 6) and runs through by source stepping (83 iterations). The chain keeps the
* default solver and gmin stepping, which the whole macro's op had at every corner.
option klu gminsteps=0
setcirc 2

let supply = @vdd[dc]
let code = 0
while code < 32
  let rest = code
  let bit4 = floor(rest / 16)
  let rest = rest - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  let level2 = bit2 * supply
  let level3 = bit3 * supply
  let level4 = bit4 * supply

  * control chain
  alter vc0 dc = level0
  alter vc1 dc = level1
  alter vc2 dc = level2
  alter vc3 dc = level3
  alter vc4 dc = level4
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
  sp lin 41 20e9 30e9
  let code_column = code + 0 * real(frequency)
  wrdata sparam_sp.txt code_column S_1_1 S_2_1 S_2_2
  echo "$&code $&bias_vctl" >> sparam_vctl.txt
  destroy all
  setcirc 2

  let code = code + 1
end
.endc
.end
