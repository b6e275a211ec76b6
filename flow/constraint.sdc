# ------------------------------------------------------------------------
# constraint.sdc  timing constraints of rowsieve_bist
# ------------------------------------------------------------------------

# at_mean_arrival, the port reference that signoff times with
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------
# clock and derate
# ------------------------------------------------------------------------

create_clock -name clk -period 20.0 [get_ports clk]

# OpenSTA takes one of -early and -late a command (STA-0110)
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------
# drivers and loads
# ------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# Each macro test input is one inverter or latch gate, taken with its wire
# as 10 fF, and bist_done and bist_fail get the same.
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------
# port budgets
# ------------------------------------------------------------------------

# Budgets count from the registers' mean clock arrival, which stands for the
# macro's own clock edge. Before the tree this is the clk port.
set arrival [at_mean_arrival clk]

# The macro's clk pin is no sink of this tree, so the chip's tree must bring
# it within 0.15 ns of the registers' mean arrival at every corner. This tree
# spreads its own registers over 0.03 to 0.07 ns, and the budget allows twice
# that for balancing one more leaf. Every budget below is widened by the skew
# on both sides.
set skew 0.15

# bist_start keeps the pins' 1.5 ns setup and 0.5 ns hold
set_input_delay  {*}$arrival -max [expr {18.5 + $skew}] [get_ports bist_start]
set_input_delay  {*}$arrival -min [expr {0.5 - $skew}]  [get_ports bist_start]

# q is valid 5 ns after the edge that takes the read and is held until
# 0.5 ns after the next edge, so it can change 0.5 ns after any rising edge
# and no earlier.
set_input_delay  {*}$arrival -max [expr {5.0 + $skew}] [get_ports {q[*]}]
set_input_delay  {*}$arrival -min [expr {0.5 - $skew}] [get_ports {q[*]}]

# macro test port, its 1.5 ns setup and 0.5 ns hold
set macro_inputs [get_ports {ten ta[*] twe td[*]}]
set_output_delay {*}$arrival -max [expr {1.5 + $skew}]  $macro_inputs
set_output_delay {*}$arrival -min [expr {-0.5 - $skew}] $macro_inputs

# bist_done and bist_fail are valid 5 ns after the edge, like dout, and
# held 0.5 ns past the next one, like every pin of the IP
set status_outputs [get_ports {bist_done bist_fail}]
set_output_delay {*}$arrival -max [expr {15.0 + $skew}] $status_outputs
set_output_delay {*}$arrival -min [expr {-0.5 - $skew}] $status_outputs
