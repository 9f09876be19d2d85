yosys -import

set rtl     $::env(RTL_DIR)
set liberty $::env(LIBERTY)
set out     $::env(OUT_DIR)

# Cells kept out of mapping: power-gating, probe, diode, tap, fill and delay cells.
set dont_use {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe_* sky130_fd_sc_hd__probec_*
              sky130_fd_sc_hd__diode_* sky130_fd_sc_hd__tap* sky130_fd_sc_hd__fill* sky130_fd_sc_hd__decap*
              sky130_fd_sc_hd__clkdly* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*}
set dont_use_args {}
foreach pattern $dont_use { lappend dont_use_args -dont_use $pattern }

# READ
read_liberty -lib $liberty
read_slang {*}[lsort [glob $rtl/*.sv]]
hierarchy -check -top vp_byte

# GENERIC SYNTHESIS
synth -top vp_byte -flatten -extra-map +/choices/kogge-stone.v
opt_clean -purge

# MAPPING TO THE SLOW LIBERTY
# abc buffers and sizes only when it is given a driving cell and a load, so it gets both here.
set constraints [open $out/abc.constr w]
puts $constraints "set_driving_cell sky130_fd_sc_hd__inv_2"
puts $constraints "set_load 0.005"
close $constraints

# Enables are turned into multiplexers ahead of dfflibmap, so an enable that drives a whole FIFO entry
# lies inside abc, which buffers it. Mapped onto enable flops it would reach STA unbuffered.
dfflegalize -cell {$_DFF_P_} 01 -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
dfflibmap -liberty $liberty {*}$dont_use_args
opt

# abc relaxes every path up to the slowest one of its run, so the logic is mapped in three runs: the
# logic in front of the rclk flops, then the rest of ctl_clk's flops and the outputs, and last the
# logic that only the picker and the bit aligner read, whose paths are still the slowest. abc sees
# neither clock-to-output, setup, uncertainty nor derate, and its delays come out below OpenSTA's,
# so the first two targets (1.8 and 5.0 ns) were set from trial runs of this script.
set flops {sky130_fd_sc_hd__dfrtp_1,sky130_fd_sc_hd__dfxtp_1,sky130_fd_sc_hd__dfstp_1}
set cone "%ci*:-$flops\[Q\]"
yosys select -set rclk_flops w:rclk {%co1:+[CLK]} t:sky130_fd_sc_hd__df* %i
yosys select -set rclk_logic @rclk_flops {%ci1:+[D]} $cone {t:$_*} %i
yosys select -set slow_flops t:sky130_fd_sc_hd__df* {a:src=*vp_picker.sv*} {a:src=*vp_bitalign.sv*} %u %i
yosys select -set ctl_logic t:sky130_fd_sc_hd__df* @rclk_flops %d @slow_flops %d {%ci1:+[D]} $cone \
    o:* $cone %u {t:$_*} %i @rclk_logic %d
# deser2 launches the later half of each sample and decision pair on rclk's fall, which leaves that half
# 2 ns less its input delay to a FIFO entry. mux2's data-to-output delay at ss (0.63 ns) does not fit
# there, so the logic in front of the rclk flops is mapped without it.
abc -liberty $liberty -constr $out/abc.constr -D 1800 {*}$dont_use_args -dont_use sky130_fd_sc_hd__mux2_* @rclk_logic
abc -liberty $liberty -constr $out/abc.constr -D 5000 {*}$dont_use_args @ctl_logic
abc -liberty $liberty -constr $out/abc.constr -D 6300 {*}$dont_use_args

# NETLIST CLEAN-UP
setundef -zero
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
check -assert

# OUTPUTS
# Flops are named after the nets they drive, so a path in the timing report can be read.
yosys rename -wire -suffix _reg t:sky130_fd_sc_hd__df*
tee -q -o $out/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/vp_byte.v
