# STROBE
# The tester waits tens of microseconds after each strobe for the mixer to settle
# before it measures, so real strobes come more than 10 us apart. 20 ns is still a
# realistic period for a tester's strobe channel and is far shorter than any real gap.
create_clock -name strobe -period 20 [get_ports strobe]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# Each control pin of the mixer drives the gates of one or two 1.8 V inverters in
# its leaves (about 2.5 fF each) and the wire to them.
set_load 0.010 [all_outputs]

# PORT DELAYS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival strobe]
set tester_inputs [get_ports {rst_n test_in code_in[*]}]
set mixer_controls [get_ports {code[*] test pol}]

# The tester moves rst_n, test_in and code_in only between 5 ns and 15 ns after a
# strobe edge, so each is settled 5 ns before the next edge and held 5 ns after
# this one. rst_n is released in the same window, so its recovery and removal at
# the registers are timed from these delays like any other input.
set_input_delay {*}$outside -max 15.0 $tester_inputs
set_input_delay {*}$outside -min 5.0 $tester_inputs

# The mixer reads code, test and pol as static controls and is measured tens of
# microseconds later, so they need only settle by the next strobe edge and nothing
# samples them at the edge.
set_output_delay {*}$outside -max 0.0 $mixer_controls
set_output_delay {*}$outside -min 0.0 $mixer_controls
