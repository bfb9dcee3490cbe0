source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set outside [at_mean_arrival clk]
set switches [get_ports {code[*] round done guard overrange pass fault enable}]

# The comparator latches on the falling edge at 50 ns and settles within 5 ns.
set_input_delay {*}$outside -max 55 [get_ports comp]
set_input_delay {*}$outside -min 50 [get_ports comp]

# The host drives track, test and sleep from the same clock and changes them 2 to 10 ns after the rising edge.
set_input_delay {*}$outside -max 10 [get_ports {track test sleep}]
set_input_delay {*}$outside -min 2 [get_ports {track test sleep}]

# The outputs must switch within 10 ns of the edge, so the DAC and the threshold settle long before the comparator decides.
set_output_delay {*}$outside -max 90 $switches
set_output_delay {*}$outside -min 0 $switches

# RESET
# rst_n is released at any time and passes the two-flop synchroniser, so only its delay is bounded and it has no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Under reset enable follows sleep through the output mux alone, which no single cycle can hold. That path gets the
# 10 ns of the other outputs from the latest change of sleep, so its limit also counts the 10 ns input delay and the
# 90 ns output delay.
set_max_delay 110 -from [get_ports sleep] -to [get_ports enable]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
