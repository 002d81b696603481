current_design ldo_trim

# CLOCK
# CLK runs at 0.5 to 2 MHz, so the fastest case sets the period.
set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set inputs [get_ports {rstn trim[*]}]
set outputs [get_ports {sel[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rstn trim[*]}]
set_load 0.01 $outputs
set_input_delay -clock clk -max [expr $clk_period * 0.2] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr $clk_period * 0.2] $outputs
set_output_delay -clock clk -min 0 $outputs

# TRIM changes at any time and is sampled by a two-flop synchroniser, and RSTN is released
# at any time. Both keep the setup and recovery bound of a synchronous input, while hold and
# removal, which depend on a phase that nothing controls, are not checked on them.
set_false_path -hold -from $inputs

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
