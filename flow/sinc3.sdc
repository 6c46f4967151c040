# sinc3 decimator timing
current_design sinc3

set period 195.3125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Modulator bits
# q and ready change after the rising edge at the clk pin, which the comparator shares with us. The maximum is the
# comparator's 10 ns decision row plus 10 ns for the clock buffer ahead of the comparator and the wire to us. The
# registers take them on the falling edge half a period later.
set modulator_inputs [get_ports {q ready}]
set_input_delay -clock clk -max 20.0 $modulator_inputs
set_input_delay -clock clk -min 0.0 $modulator_inputs

# Words out
# The receiving logic samples on the falling edge too, so a word has a whole period. 20 ns covers its wires and setup.
set_output_delay -clock clk -clock_fall -max 20.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# Asynchronous reset
# rst_n comes from outside the clock domain. Its release keeps a 10 ns bound on the spread across the registers,
# and the removal check is dropped because no clock edge launches it.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
