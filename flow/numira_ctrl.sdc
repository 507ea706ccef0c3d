# Numira control logic constraints

# Clocks
# fb_clk runs at 50 MHz in lock, but the band search sees up to about 110 MHz at the
# fastest band at ff, so it is constrained at that rate.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name fb_clk -period 9.0 [get_ports fb_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load at the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Keep the pulse window chains whole
# Nothing else sets the window, so the flow may neither resize the delay cells nor buffer
# the nets between them and the comparing gate.
set window_cells [get_cells {lock_detect.up_window.* lock_detect.dn_window.*}]
set_dont_touch $window_cells
set_dont_touch [get_nets -of_objects [get_pins -of_objects $window_cells -filter "direction == output"]]

# Port budgets against the reference at the registers
source /opt/signoff/sdc.tcl
set reference [at_mean_arrival ref_clk]
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set async_inputs [get_ports {rst_n standby up_sense dn_sense}]

set_input_delay {*}$reference -max 8.0 $bus_inputs
set_input_delay {*}$reference -min 0.5 $bus_inputs
set_output_delay {*}$reference -max 8.0 [all_outputs]
set_output_delay {*}$reference -min 0.0 [all_outputs]

# Asynchronous inputs
# rst_n and standby pass two-stage synchronisers, and up_sense and dn_sense are PFD pulses
# that set the wide-pulse flag asynchronously. Each keeps a bound on its delay but no hold check.
set_input_delay {*}$reference 0.0 $async_inputs
set_max_delay -ignore_clock_latency 5.0 -from $async_inputs
set_false_path -hold -from $async_inputs -to [all_registers]

# Gray count crossing
# Only the Gray copy of the feedback count crosses into the reference domain. A bound well
# under one feedback period keeps the skew between its bits small enough for the sample on
# the falling reference edge to read at most one bit in transition. The samples are named
# at their end because synthesis merges the top Gray bit with the binary count's.
set gray_samples [get_pins lock_detect.gray_sample*/D]
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks fb_clk] -to $gray_samples
set_false_path -hold -from [get_clocks fb_clk] -to $gray_samples

# Reset release into the feedback domain
# The divider is held while the logic leaves reset, so fb_clk is quiet when the counter's
# reset is released.
set_max_delay -ignore_clock_latency 8.0 -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
