current_design dectrimxtal_trim

# CLOCKS
create_clock -name clk_ref -period 1000.0 [get_ports clk_ref]

# The crystal runs at 16.02 MHz (62.4 ns) and the squarer keeps the duty cycle within 45 to 55%,
# so 40 ns with an 18 ns high phase leaves over a third of every phase in hand. The 1 ns of setup
# uncertainty is far above the squarer's edge jitter, estimated at 13 ps rms at worst.
create_clock -name clk_xtal -period 40.0 -waveform {0.0 18.0} [get_ports clk_xtal]
set_clock_uncertainty -setup 1.0 [get_clocks {clk_ref clk_xtal}]
set_clock_uncertainty -hold 0.05 [get_clocks {clk_ref clk_xtal}]

# The gate and both resets cross through two-stage synchronisers. The counter is read and
# cleared from the reference domain only while the gate is closed and the count is still.
set_clock_groups -name xtal_ref_async -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_xtal]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Tester ports, reference domain
# A quarter of the reference period is left to the tester. After the tree is built, the budgets
# count from the mean clock arrival at the registers.
source /opt/signoff/sdc.tcl
set ref_outside [at_mean_arrival clk_ref]
set ref_inputs [get_ports {start rst_n}]
set ref_outputs [get_ports {code[*] done out_of_range}]
set_input_delay {*}$ref_outside -max 250.0 $ref_inputs
set_input_delay {*}$ref_outside -min 0.0 $ref_inputs
set_output_delay {*}$ref_outside -max 250.0 $ref_outputs
set_output_delay {*}$ref_outside -min 0.0 $ref_outputs
