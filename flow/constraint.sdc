current_design tcam_ctrl

# every time is against clk at the port, where the bank takes it too
set period 10.0

# the bank's input latches close when pre falls after the rising edge; the margin covers
# their setup and skew into the bank, and takes no credit for the pre delay
set latch_margin 1.0

# pre falls at most this long after the rising edge, and a latch input must hold until then
set latch_close 1.5

# code reaches code_driver unlatched, whose legs take 2 ns at ss to settle, and they must settle
# before pre falls, at least 0.33 ns after the rising edge at ss (bank bench)
set code_margin 1.7

# bank data window, held by the bank bench's rows flag_valid, read_valid, output_hold and output_hold_ss
# (flags settle by 4.43 ns at ss, read bits by 1.93 ns at ss, and both hold 1.28 ns at ff, 1.22 ns at ff and
# -40 c (make output-window), and 2.52 ns at ss)
set flag_valid 4.6
set read_valid 2.5
set output_hold 1.1

# timed alone, the slow library meets the bank at ss, whose hold is longer; the flow's own repair
# sees both libraries at once and keeps the shorter hold
if {[info exists ::flow_corner] && $::flow_corner eq "slow"} {
  set output_hold 2.4
}

# host registers, clocked at the falling edge
set host_delay 4.0
set host_setup 2.0

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set bank_inputs [get_ports {key[*] care[*] wd_z[*] wd_o[*] we access wl_in[*] cal}]
set bank_outputs [get_ports {match[*] rd_z[*] rd_o[*]}]
set host_inputs [get_ports {rst_n host_op[*] host_row[*] host_value[*] host_care[*]}]
set host_outputs [get_ports {host_match[*] host_read_value[*] host_read_care[*] read_error ready fail code[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# bank inputs launch at the falling edge and are captured by latches that close after the
# next rising edge, so setup is a half-cycle check against the rising edge
set_output_delay -clock clk -max $latch_margin $bank_inputs
set_output_delay -clock clk -min [expr {-$latch_close}] $bank_inputs
set_output_delay -clock clk -max $code_margin [get_ports {code[*]}]
set_output_delay -clock clk -min [expr {-$latch_close}] [get_ports {code[*]}]

# match and read data settle after the rising edge and are captured at the falling edge, and the
# bank holds them until its precharge ends, so setup counts from the rising edge and hold from the falling one
set_input_delay -clock clk -max $flag_valid [get_ports {match[*]}]
set_input_delay -clock clk -max $read_valid [get_ports {rd_z[*] rd_o[*]}]
set_input_delay -clock clk -clock_fall -min $output_hold -add_delay $bank_outputs

# rst_n is released by the host like its other inputs
set_input_delay -clock clk -clock_fall -max $host_delay $host_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $host_inputs
set_output_delay -clock clk -clock_fall -max $host_setup -add_delay $host_outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $host_outputs
