# Yosys: tamps_seq to the kit's sg13g2 cells, typical Liberty
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic/tamps_seq.v
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_dfrbp_2}

read_liberty -lib $lib
read_verilog -sv rtl/tamps_seq.sv
synth -top tamps_seq -flatten
opt_clean -purge

# registers, then gates
eval dfflibmap -liberty $lib {*}$dont_use
eval abc -liberty $lib {*}$dont_use
opt_clean -purge

# tie cells, and a buffer wherever an output would be a plain wire
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
stat -liberty $lib
write_verilog -noattr -noexpr -nodec $out
