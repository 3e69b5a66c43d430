# CLOCK
# A four-code PI step moves one clk_word edge by up to 7.8 ps, and the rest of the setup uncertainty
# is left for jitter on the recovered clock.
create_clock -name clk_word -period 1000 [get_ports clk_word]
set_clock_uncertainty -setup 25 [get_clocks clk_word]
if {[info exists ::clock_tree_built]} {
    set_propagated_clock [all_clocks]
}

# DEMULTIPLEXER HALVES
# In the lane on transistors d16 changes 210 to 257 ps after each clk_word edge over tt, ss and ff at
# wire_scale 1 and 2, the widest spread at ss_0v665_100c with doubled wires. The early half is taken on
# the fall and the late half on the rise, so both edges launch it.
set d16_latest 260
set d16_earliest 205
set d16 [get_ports {d16[*]}]
set_input_delay -clock clk_word -max $d16_latest $d16
set_input_delay -clock clk_word -min $d16_earliest $d16
set_input_delay -clock clk_word -clock_fall -max $d16_latest $d16 -add_delay
set_input_delay -clock clk_word -clock_fall -min $d16_earliest $d16 -add_delay

# PI CODE BUS
# The code is launched on the fall and the PI latches open in the high half, so both ends of the window
# are given against the rising edge. The code must not move until 45 ps after the fall, when every load
# enable has closed (27 ps at ss), and must settle 50 ps before the next rise, a budget for the route to
# the four PIs and their latch set-up. clk_div drives the PIs' clk_word through one stage and the logic's
# through three, so the PIs' edge comes first and the settling end takes 30 ps more. That covers the head
# start at the estimated wire loads. With every wire load doubled at ss the head start exceeds 30 ps, so
# that case is not covered (doc/flow.rst).
set pi_sel_wt [get_ports {pi_sel_wt[*]}]
set_output_delay -clock clk_word -max 80 $pi_sel_wt
set_output_delay -clock clk_word -min -545 $pi_sel_wt

# REGISTER PORT
# The register master sits in the clk_word domain and gets 300 ps of the word to drive the port and
# 200 ps to take the read data, which is combinational from reg_addr.
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock clk_word -max 300 $register_inputs
set_input_delay -clock clk_word -min 0 $register_inputs
set_output_delay -clock clk_word -max 200 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_word -min 0 [get_ports {reg_rdata[*]}]

# WORD OUTPUTS
# data, count and the status go to the link layer on the next rising edge, and trim to the sampler trim
# inputs, which offset_cal leaves 4 words to settle.
set word_outputs [get_ports {data[*] count[*] trim[*] state[*] cal_fail acq_timeout}]
set_output_delay -clock clk_word -max 500 $word_outputs
set_output_delay -clock clk_word -min 0 $word_outputs

# ASYNCHRONOUS INPUTS
# rst_n is released through reset_sync and wake is taken through two flops, so neither has a timed
# path into the logic.
set asynchronous_inputs [get_ports {rst_n wake}]
set_input_delay -clock clk_word 0 $asynchronous_inputs
set_false_path -from $asynchronous_inputs

# DRIVE AND LOAD
set_driving_cell -lib_cell [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]] -pin Y \
    [all_inputs -no_clocks]
set_load 2 [all_outputs]
