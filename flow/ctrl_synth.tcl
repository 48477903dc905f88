yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(CTRL_OUT)

read_liberty -lib $liberty
read_slang rtl/todra_ctrl.sv --top todra_ctrl
hierarchy -check -top todra_ctrl
synth -top todra_ctrl -flatten

# MAPPING
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

stat -liberty $liberty
write_verilog -noattr $out/todra_ctrl.v
write_json $out/todra_ctrl.json
