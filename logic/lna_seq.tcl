# Sequencer synthesis onto sg13g2 cells

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/logic

# Read the kit cells as black boxes, then the RTL
# The clock gate is instantiated by name in the RTL, so it must be known
# before read_slang elaborates.
read_liberty -lib $liberty
read_slang rtl/lna_seq.sv --top lna_seq
hierarchy -check -top lna_seq

# Map flip-flops and logic
synth -top lna_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
yosys rename -enumerate

# Check and report
check -assert -noinit
tee -o $output/lna_seq_stat.txt stat -liberty $liberty

write_json $output/lna_seq.json
write_verilog -noattr $output/lna_seq.v
