# blendfold_logic flattened onto the kit cells' functions
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SYNTH_OUT)

# Read the cell netlist with each kit cell as its Liberty function
read_liberty -ignore_miss_func $liberty
read_verilog $out/blendfold_logic.v
hierarchy -check -top blendfold_logic
write_json $out/blendfold_logic.cells.json

# Flatten into gates and flops, and write them for XSPICE and Icarus
flatten
opt_clean
tee -o $out/blendfold_logic.gates.stat stat
write_json $out/blendfold_logic.gates.json
yosys rename blendfold_logic blendfold_logic_gates
write_verilog -noattr $out/blendfold_logic.gates.v
