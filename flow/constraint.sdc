# Calibration logic, reference and count clocks
current_design kedlo_cal

set ref_period 3.333
set div_period 2.857
set port_fraction 0.2

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]

# The prescaler output is unrelated to the reference. Every crossing goes
# through a two-flop synchroniser, and count is read only after done has crossed.
# rst_n releases the div-domain flops unsynchronised, which is safe because
# their next state equals the reset state while the window gate is low.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_div]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets on the reference
set inputs [get_ports {rst_n cal_en code_preset[*]}]
set outputs [all_outputs]
set_input_delay -max [expr {$ref_period * $port_fraction}] -clock clk_ref $inputs
set_input_delay -min [expr {$ref_period * 0.05}] -clock clk_ref $inputs
set_output_delay -max [expr {$ref_period * $port_fraction}] -clock clk_ref $outputs
set_output_delay -min 0 -clock clk_ref $outputs
