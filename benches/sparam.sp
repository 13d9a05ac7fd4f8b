* TAMPS S-parameters of the whole macro at every code, 20 to 30 GHz
.include $ROOT/spice/tamps_ind.spice
.include $ROOT/spice/tamps_line.spice
.include $ROOT/spice/tamps_ctrl.spice
.include $ROOT/spice/tamps.spice
.option num_threads=1
* Each op goes straight to gmin stepping, which the macro's ops need anyway: a quarter less time a code, with the
* same VCTL to 1 uV (three codes at tt, scratch run)
.option noopiter
* The sp analysis keeps its own operating point as a plot, so VCTL is read there and no separate op is run: 39%
* less time on the RC-extracted array, with the same VCTL and S-parameters to every printed digit (three codes at
* tt, scratch run)
.option keepopinfo

* supply and 50 ohm ports
vdd vdd 0 {vdd}
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xdut rfin rfout vdd 0 c0 c1 c2 c3 c4 pd test tclk atest vdet tamps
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

.control
set num_threads=1
* every op and sp plot is dropped after use, since each holds every node of the macro
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f sparam_sp.txt sparam_vctl.txt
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
  alter vc0 dc = level0
  alter vc1 dc = level1
  alter vc2 dc = level2
  alter vc3 dc = level3
  alter vc4 dc = level4
  sp lin 41 20e9 30e9
  let code_column = code + 0 * real(frequency)
  wrdata sparam_sp.txt code_column S_1_1 S_2_1 S_2_2
  setplot previous
  let control = v(xdut.vctl)
  echo "$&code $&control" >> sparam_vctl.txt
  destroy all
  let code = code + 1
end
.endc
.end
