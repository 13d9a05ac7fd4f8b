* TAMPS control chain: logic, bias, DAC, buffer and test path
.subckt tamps_ctrl VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 PD TEST TCLK PDI PDB VCTL VSH VSM VSL IB_DET VDET ATEST

* code mux, test sequencer and enables
xseq VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 TEST TCLK PD startup d0 d1 d2 d3 d4 db0 db1 db2 db3 db4 ten tenb sel selb
+ PDB PDI tamps_seq

* analog blocks
xbias VDD VSS PDI PDB ib_buf IB_DET ib_atest VSH VSM VSL startup tamps_bias
xdac VDD VSS PDI PDB d0 d1 d2 d3 d4 db0 db1 db2 db3 db4 vdac tamps_dac
xbuf VDD VSS PDI PDB ib_buf vdac VCTL tamps_buf
xatest VDD VSS ten tenb sel selb ib_atest VCTL VDET ATEST tamps_atest

* estimated wire loads, pads included
ctclk TCLK VSS 5f
ctest TEST VSS 5f
cw_vdac vdac VSS 5f
cw_ibuf ib_buf VSS 5f
cw_iatest ib_atest VSS 5f
cw_startup startup VSS 5f
.ends tamps_ctrl
