# CLOCKS
# rclk is the strobe's div2 and runs only during a burst. It is mesochronous with ctl_clk at an unknown
# phase, so every path between the two is a crossing and is bounded below as datapath only.
create_clock -name ctl_clk -period 8.0 [get_ports ctl_clk]
create_clock -name rclk -period 4.0 [get_ports rclk]

# No clock tree exists before placement. The setup figure stands in for jitter and the tree's skew,
# and hold keeps a small figure because the flow repairs hold after its own tree is built.
set_clock_uncertainty -setup 0.30 [all_clocks]
set_clock_uncertainty -hold 0.10 [all_clocks]

# SLOW-CORNER DERATE
set_timing_derate -late 1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

# CONTROLLER SIDE
# reg_rdata follows reg_addr in the same cycle, so the input and output delays share one period and
# are kept at a quarter of it each.
set controller_inputs [get_ports {read_issue reg_addr* reg_wdata* reg_write}]
set_input_delay -clock ctl_clk -max 2.0 $controller_inputs
set_input_delay -clock ctl_clk -min 0.2 $controller_inputs
set controller_outputs [get_ports {train_read_req rd_data* rd_valid rd_error* train_done train_error train_code* reg_rdata*}]
set_output_delay -clock ctl_clk -max 2.0 $controller_outputs
set_output_delay -clock ctl_clk -min 0.0 $controller_outputs

# ANALOG CONTROLS
set analog_outputs [get_ports {ctle_code* dly_code* duty_code* gate_open gate_fine* strobe_rst}]
set_output_delay -clock ctl_clk -max 2.0 $analog_outputs
set_output_delay -clock ctl_clk -min 0.0 $analog_outputs

# STROBE SIDE
# samples, lock_early and duty_late leave deser2's flops on rclk. The earlier strobe cycle of each pair
# (samples 0 to 5 of a DQ, bit 0 of each decision) leaves on rclk's rise and the later one on its fall,
# half a period before the logic takes both. The input delay budgets their clock to output at ss and
# the skew of rclk between the lane and the logic until the layout gives both.
set rise_half {lock_early[0] duty_late[0]}
set fall_half {lock_early[1] duty_late[1]}
for {set dq 0} {$dq < 8} {incr dq} {
    for {set k 0} {$k < 6} {incr k} {
        lappend rise_half "samples\[[expr {12 * $dq + $k}]\]"
        lappend fall_half "samples\[[expr {12 * $dq + 6 + $k}]\]"
    }
}
set_input_delay -clock rclk -max 1.0 [get_ports $rise_half]
set_input_delay -clock rclk -min 0.1 [get_ports $rise_half]
set_input_delay -clock rclk -clock_fall -max 1.0 [get_ports $fall_half]
set_input_delay -clock rclk -clock_fall -min 0.1 [get_ports $fall_half]

# gate_close must reach the gate latch in strobe_rx within half an rclk cycle of the ninth edge, while
# the postamble still drives the strobe.
set_output_delay -clock rclk -max 2.0 [get_ports gate_close]
set_output_delay -clock rclk -min 0.0 [get_ports gate_close]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# RESET INPUT
# rst_n is released through a two-flop synchroniser on ctl_clk.
set_false_path -from [get_ports rst_n]

# CROSSINGS
# OpenSTA has no -datapath_only, and -ignore_clock_latency is its form of it: the launch clock's
# latency and the period relation are dropped, and only the data path is held to the figure.
# The sample FIFO's memory and its write pointer are read on ctl_clk. A word is taken at least two
# ctl_clk edges after its pointer was captured, so the memory read may take one ctl_clk period.
set_max_delay -ignore_clock_latency -from [get_clocks rclk] -to [get_clocks ctl_clk] 8.0

# The read pointer into the write side and strobe_rst into gate_close are held to one rclk period.
set_max_delay -ignore_clock_latency -from [get_clocks ctl_clk] -to [get_clocks rclk] 4.0

# strobe_rst falls a ctl_clk cycle before gate_open, and gate_dly adds at least 1.07 ns before the
# strobe reaches div2, so a reset of the rclk flops must be released within one ctl_clk period.
set_max_delay -ignore_clock_latency -from [get_clocks ctl_clk] -to [all_registers -clock rclk -async_pins] 8.0

# Hold between unrelated edges has no meaning, and the synchronisers and Gray pointers carry these paths.
set_false_path -hold -from [get_clocks rclk] -to [get_clocks ctl_clk]
set_false_path -hold -from [get_clocks ctl_clk] -to [get_clocks rclk]
