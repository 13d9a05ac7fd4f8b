* TAMPS control chain: logic, bias, DAC, buffer and test path
.subckt tamps_ctrl VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 PD TEST TCLK PDI PDB VCTL VSH VSM VSL IB_DET VDET ATEST

* power-down and test enables
xpdb PDB PD VDD VSS sg13g2_inv_2
xpdi PDI PDB VDD VSS sg13g2_inv_2
xten ten TEST PDB VDD VSS sg13g2_and2_1
xtenb tenb ten VDD VSS sg13g2_inv_1

* code to tree levels
xd0 d0 CODE0 VDD VSS sg13g2_buf_1
xd1 d1 CODE1 VDD VSS sg13g2_buf_1
xd2 d2 CODE2 VDD VSS sg13g2_buf_1
xd3 d3 CODE3 VDD VSS sg13g2_buf_1
xd4 d4 CODE4 VDD VSS sg13g2_buf_1
xdb0 db0 CODE0 VDD VSS sg13g2_inv_1
xdb1 db1 CODE1 VDD VSS sg13g2_inv_1
xdb2 db2 CODE2 VDD VSS sg13g2_inv_1
xdb3 db3 CODE3 VDD VSS sg13g2_inv_1
xdb4 db4 CODE4 VDD VSS sg13g2_inv_1

* TCLK waits for the test sequencer; its pad load is the estimate below
ctclk TCLK VSS 5f

* analog blocks
xbias VDD VSS PDI PDB ib_buf IB_DET ib_atest VSH VSM VSL tamps_bias
xdac VDD VSS PDI PDB d0 d1 d2 d3 d4 db0 db1 db2 db3 db4 vdac tamps_dac
xbuf VDD VSS PDI PDB ib_buf vdac VCTL tamps_buf
xatest VDD VSS ten tenb ten tenb ib_atest VCTL VDET ATEST tamps_atest

* estimated wire loads
cw_vdac vdac VSS 5f
cw_ibuf ib_buf VSS 5f
cw_iatest ib_atest VSS 5f
.ends tamps_ctrl
