* TAMPS phase-shifter macro
.subckt tamps RFIN RFOUT VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 PD TEST TCLK ATEST VDET

xctrl VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 PD TEST TCLK pdi pdb vctl vsh vsm vsl ib_det VDET ATEST tamps_ctrl
xline RFIN RFOUT vctl vsh vsm vsl VSS tamps_line
xdet VDD VSS pdi pdb ib_det RFOUT VDET tamps_det

* estimated wire loads of the routes between the control chain and the line
cw_vctl vctl VSS 25f
cw_vsh vsh VSS 10f
cw_vsm vsm VSS 10f
cw_vsl vsl VSS 10f
cw_idet ib_det VSS 5f
.ends tamps
