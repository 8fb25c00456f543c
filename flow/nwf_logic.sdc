# nwf_logic timing at 200 MHz

current_design nwf_logic

set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_clock_transition 0.06 [get_clocks clk]

# therm is valid from 1.5 ns after the rising edge until 0.3 ns after the next one
set_input_delay -max 1.5 -clock clk [get_ports {therm[*]}]
set_input_delay -min 0.3 -clock clk [get_ports {therm[*]}]
set_input_transition 0.1 [get_ports {therm[*]}]

# pd is asynchronous and only reaches the reset synchroniser, which times its release
set_false_path -from [get_ports pd]
set_input_transition 0.1 [get_ports pd]

# host flip-flops on dout and valid
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
