current_design necpix_seq

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5% derate on every cell and wire, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# wake_count is static from before enable until armed, so timing it as a
# synchronous input is the stricter choice
set_input_delay 5.0 -clock clk [get_ports {wake_count[*]}]
set_output_delay 5.0 -clock clk [get_ports {bias_en armed}]

# enable is asynchronous: it clears every register at once, and on release
# the second synchroniser stage and the counter hold their cleared values
# until the first stage has settled
set_false_path -from [get_ports enable]

# disc_out is asynchronous too and reaches hit through one gate
set_max_delay 2.0 -from [get_ports disc_out] -to [get_ports hit]
