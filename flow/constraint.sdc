current_design wake_sequencer

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max 2.0 [get_ports {charge ready}]
set_output_delay -clock clk -min 0.0 [get_ports {charge ready}]

# charge_cycles is static configuration, settled long before a wake-up loads it
set_false_path -from [get_ports {charge_cycles[*]}]

# pd is released at any point of a period. A register that sees the release up to one period after
# the synchroniser keeps its reset value or is reloaded while hold is still set, so pd is bounded
# to one period and removal is not checked
set_max_delay $clk_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
