# Sequencer's final flow netlist as JSON for the SPICE converter

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set final build/flow/lna_seq/results/ihp-sg13g2/lna_seq/base/6_final.v
set output build/logic

# Read the kit cells as black boxes, then the routed netlist
# The flow leaves physical-only cells (fillers) out of its final netlist.
read_liberty -lib $liberty
read_verilog $final
hierarchy -check -top lna_seq

# Check and report
check -assert -noinit
tee -o $output/lna_seq_stat.txt stat -liberty $liberty

write_json $output/lna_seq.json
