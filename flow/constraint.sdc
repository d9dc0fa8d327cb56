source /opt/signoff/sdc.tcl

create_clock -name clk -period 20.0 [get_ports clk]

set macro_inputs [get_ports {ce we address[*] data[*]}]
set status_outputs [get_ports {busy done fail fail_address[*] fail_bits[*]}]
set chip_inputs [get_ports {reset start}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# The budgets count from the mean clock arrival at the registers, as sign-off
# times them. Before the tree is built they count from the clock's edge.
set outside [at_mean_arrival clk]

# The macro takes its inputs at the rising edge, and they leave falling-edge
# registers here. They must arrive 2 ns before that edge and hold 1 ns after it.
set_output_delay {*}$outside -max 2.0 $macro_inputs
set_output_delay {*}$outside -min -1.0 $macro_inputs

# Q is valid 5 ns after the rising edge of a read and stays until the next read's
# sense, which is no earlier than the edge itself.
set_input_delay {*}$outside -max 5.0 [get_ports {q[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {q[*]}]

# chip registers
set_input_delay {*}$outside -max 4.0 $chip_inputs
set_input_delay {*}$outside -min 0.0 $chip_inputs
set_output_delay {*}$outside -max 4.0 $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
