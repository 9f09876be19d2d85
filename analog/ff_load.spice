.subckt ff_load clk vdd vss pins=6

* FLOP CLOCK PINS
* Retiming flops of the other slices, or balance load, as local clock inverters with the load of their
* clock nets, so a tap sees the whole byte while only one slice simulates.
xclkbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={pins} $ retime_ff xclkbp
xclkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={pins} $ retime_ff xclkbn

* WIRING
cwclkb clkb vss {pins*8e-15} $ estimated wire and gate load of each flop's inner clock nets, 8 fF a flop
cwclk clk vss {pins*1e-15} $ estimated wire load, 1 fF a flop clock pin
.ends ff_load
