source /opt/signoff/sdc.tcl

# clocks
create_clock -name reference -period 10 [get_ports reference]
create_clock -name div_out -period 4 [get_ports div_out]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival reference]

# register port, synchronous to the rising reference edge
set register_inputs [get_ports {address[*] write_data[*] write_enable}]
set register_outputs [get_ports {read_data[*] status[*]}]
set_input_delay {*}$outside -max 4.0 $register_inputs
set_input_delay {*}$outside -min 0.5 $register_inputs
set_output_delay {*}$outside -max 4.0 $register_outputs
set_output_delay {*}$outside -min 0.0 $register_outputs

# the reset is released by the integrator's synchroniser on a rising reference edge
set_input_delay {*}$outside -max 1.5 [get_ports rst_n]
set_input_delay {*}$outside -min 0.3 [get_ports rst_n]

# analog controls, held for many cycles
set analog_outputs [get_ports {band[*] gain[*] trim[*] force_select[*] pfd_enable bias_enable}]
set_output_delay {*}$outside -max 2.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# The word changes on the falling edge, and the divider's word register takes it on d, which
# leads div_out by the retiming's latency, while div_out lies within the modulator's wander of
# the rising reference edge. The word must settle 3.5 ns ahead of that edge: the early wander
# of 1.21 ns over the channels 16.0 to 16.8, d's largest lead of 1.91 ns over the corners (ff,
# in the divider bench's 1.60 GHz segment), the register's setup of 0.16 ns and an estimated
# 0.2 ns for the bus to the divider. It must hold past the latest d edge of the period before,
# 0.12 ns after the edge (the late wander of 1.20 ns less d's least lead of 1.08 ns, ss at
# -40 C), and the register's hold of 0.21 ns for a falling bit.
set_output_delay {*}$outside -max 3.5 [get_ports {word[*]}]
set_output_delay {*}$outside -min -0.35 [get_ports {word[*]}]

# The Gray count is the only path from div_out into the reference domain, and the two-stage
# synchroniser takes it on the falling reference edge. The clocks are asynchronous, so the
# path keeps a bound of one div_out period without clock latency and no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks div_out] -to [get_clocks reference]
set_false_path -hold -from [get_clocks div_out] -to [get_clocks reference]

# The reset's release is asynchronous to div_out, which clocks only the Gray counter, so those
# paths get the same bound and no removal check.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks div_out]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks div_out]
