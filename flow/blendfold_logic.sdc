# blendfold_logic constraints

# Clock, 40 MHz. Every register captures on its falling edge, and the
# comparators decide on the strobe, which rises with this clock
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set comparators [get_ports {fine[*] coarse[*]}]
set asynchronous [get_ports {en bias_good}]
set outputs [get_ports {code[*] ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 $outputs

# Count port budgets from the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Fine and coarse settle within 3 ns of the rising edge and hold until the next
set_input_delay {*}$outside -max 3.0 $comparators
set_input_delay {*}$outside -min 0.0 $comparators

# Outputs are sampled on the user's rising edge of clk, half a period after
# they change. The logic clock follows clk by up to 4.5 ns (clock_phases at
# ss, 1.62 V and 85 C), so the user's edge comes that much before this
# clock's and the outputs are wanted 1.0 ns before it.
set_output_delay {*}$outside -max 5.5 $outputs
set_output_delay {*}$outside -min -0.5 $outputs

# The enable and bias_good are asynchronous, so they are held to a bound in
# place of their recovery checks, and have no removal checks. A release near
# an edge can shift the edge count by one, and the output registers are
# released while their next state is the cleared one. Their input delay only
# names the clock, for check_setup.
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay -ignore_clock_latency 6.0 -from $asynchronous
set_false_path -hold -from $asynchronous
