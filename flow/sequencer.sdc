current_design sequencer

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {start rst_n pd win[*]}]

# START and WIN are launched by the microcontroller on the same clock and go into the synchronisers, so
# half a period covers its GPIO clock-to-output and the board, and 1 ns is the earliest they can change.
set_input_delay -max 10.0 -clock clk [get_ports {start win[*]}]
set_input_delay -min 1.0 -clock clk [get_ports {start win[*]}]

# RST_N and PD are released by the same microcontroller, and their release is timed as recovery and
# removal at the two flops of the release synchroniser, so they get the same budget as START.
set_input_delay -max 10.0 -clock clk [get_ports {rst_n pd}]
set_input_delay -min 1.0 -clock clk [get_ports {rst_n pd}]

# OUTPUTS
# The outputs drive kit buffers in the channel, which switch untimed analog gates, so 5 ns is kept for the
# buffers and their wiring and nothing is required after the edge.
set_output_delay -max 5.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
