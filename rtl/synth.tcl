# Sequencer to sky130_fd_sc_hd, typical library
yosys -import
set lib $::env(HD_LIB)
set out $::env(OUT_DIR)

read_slang rtl/meesa_seq.sv
synth -top meesa_seq -flatten
# The lpflow isolation cells are for power-gated domains, which this block
# does not have.
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge
stat -liberty $lib
write_json $out/meesa_seq.json
write_verilog -noattr $out/meesa_seq.v
