.subckt deser2 d clk q0 q1 vdd vss

* FALLING-EDGE CLOCK
xclknp clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one flop clock input
xclknn clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width

* FLOPS
* The logic reads q0 and q1 at a rise of clk. q0 was loaded at the rise before and q1 at the fall
* between, so q0 holds the earlier strobe cycle.
xearly d clk q0 vdd vss retime_ff
xlate d clkn q1 vdd vss retime_ff

* WIRES
cwclkn clkn vss 1f $ estimated wire load, 5 um to the late flop's clock pin
cwd d vss 2f $ estimated wire load, 10 um to both flop inputs
.ends
