# keep the period a literal, because the flow takes abc's clock period from this line with sed
create_clock -name REF -period 25.0 [get_ports ref_clk]
set_clock_uncertainty -setup 0.25 [get_clocks REF]
set_clock_uncertainty -hold 0.1 [get_clocks REF]

# drive and load
# an sg13g2_buf_4 drives every input, as it drives REF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# one sg13g2_buf_1 input of about 2.5 fF and its wire
set_load 0.01 [all_outputs]

# tester inputs
# start, mode and the release of rst_n move between 2 and 8 ns after the tester's REF edge
set tester_inputs [get_ports {rst_n start mode[*]}]
set_input_delay -clock REF -max 8.0 $tester_inputs
set_input_delay -clock REF -min 2.0 $tester_inputs

# outputs to the ip
# the buffers to the PFD and its hold release take up to 5 ns before the next REF edge, and a change
# must not reach the PFD ahead of the REF edge that launched it
set ip_outputs [get_ports {test hold_up hold_dn fb_sel}]
set_output_delay -clock REF -max 5.0 $ip_outputs
set_output_delay -clock REF -min 0.0 $ip_outputs

# busy to the tester
set_output_delay -clock REF -max 8.0 [get_ports busy]
set_output_delay -clock REF -min 0.0 [get_ports busy]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
