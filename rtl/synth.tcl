# Sequencer to sky130_fd_sc_hd, typical library
yosys -import
set lib $::env(HD_LIB)
set out $::env(OUT_DIR)

read_slang rtl/meesa_seq.sv
synth -top meesa_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
stat -liberty $lib
write_json $out/meesa_seq.json
write_verilog -noattr $out/meesa_seq.v
