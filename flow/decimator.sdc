set period 1562.5
create_clock -name clk -period $period [get_ports clk]

set inputs [get_ports {reset t[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# t settles after the quantizer strobe, about 290 ns ahead of dclk's rise at ss_cold, and holds past the
# rise, so 200 ns are left for it here
set_input_delay -clock clk -max [expr {$period - 200}] $inputs
set_input_delay -clock clk -min 0 $inputs

# the reader samples word and valid on the next rising dclk
set_output_delay -clock clk -max [expr {$period / 2}] $outputs
set_output_delay -clock clk -min 0 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
