.subckt ff_load clk vdd vss

* SIX FLOP CLOCK PINS
* One slice's retiming flops on tap2 (six), as local clock inverters with the load of their clock nets,
* so a tap sees the other slices' flops while only one slice simulates.
xclkbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ retime_ff xclkbp
xclkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 $ retime_ff xclkbn

* WIRING
cwclkb clkb vss 48f $ estimated wire and gate load, six flops' inner clock nets
cwclk clk vss 6f $ estimated wire load, six flop clock pins
.ends ff_load
