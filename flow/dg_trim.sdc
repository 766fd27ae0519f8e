# ==========================================================================
#  dg_trim.sdc   timing constraints of the trim search
# ==========================================================================

set period 20.0

# --------------------------------------------------------------------------
#  Clock
# --------------------------------------------------------------------------

# RCLK at 50 MHz, its fastest. The search registers run on the falling
# edge, so the paths between the two edges get half a period.
create_clock -name RCLK -period $period [get_ports rclk]
set_clock_uncertainty -setup 0.20 [get_clocks RCLK]
set_clock_uncertainty -hold  0.05 [get_clocks RCLK]
set_clock_transition 0.15 [get_clocks RCLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# --------------------------------------------------------------------------
#  Drive, load and derate
# --------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# --------------------------------------------------------------------------
#  Ports
# --------------------------------------------------------------------------

# Latch decisions settle within the 4 ns read access after RCLK rises and
# hold until the next strobe. They are taken on the falling edge.
set_input_delay -clock RCLK -max 4.0 [get_ports {d[*]}]
set_input_delay -clock RCLK -min 0.5 [get_ports {d[*]}]

# The tap selectors, the read timing and the output gates act on the next
# rising edge and get 4 ns of it.
set outputs [get_ports {cal ready qen code[*]}]
set_output_delay -clock RCLK -max 4.0 $outputs
set_output_delay -clock RCLK -min 0.0 $outputs

# RESET_N from dg_power is asynchronous and only clears the synchroniser, so
# its assertion gets half a period of delay and no hold check.
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]
