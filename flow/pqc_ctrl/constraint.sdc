# 100 MHz, above the 85 MHz that the ring reaches at ff with VCTRL high
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# en and rst_n enter two-stage synchronizers
set_input_delay -max 2.0 -clock clk [get_ports {en rst_n}]
set_input_delay -min 0.0 -clock clk [get_ports {en rst_n}]

# no hold or removal check, because en and rst_n change at any time against clk
set_false_path -hold -from [get_ports {en rst_n}]

# run_en is bounded instead of clocked, because it starts and stops the ring while no clock runs.
# The bound counts from the inputs' 2 ns arrival, which leaves 2 ns for the gates inside.
set_max_delay 4.0 -to [get_ports run_en]

# registered output
set_output_delay -max 2.0 -clock clk [get_ports ready]
set_output_delay -min 0.0 -clock clk [get_ports ready]
