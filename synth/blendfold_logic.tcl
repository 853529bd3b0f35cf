# blendfold_logic synthesis onto sky130_fd_sc_hd
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SYNTH_OUT)

# Read and elaborate the RTL
read_slang rtl/blendfold_logic.sv --top blendfold_logic
hierarchy -check -top blendfold_logic

# Map registers and logic onto the kit's cells
synth -top blendfold_logic -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# Report and write the netlist
tee -o $out/blendfold_logic.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/blendfold_logic.v
