.subckt clk_load clk vdd vss

* SEVEN SAMPLERS ON ONE TAP
* Precharge drains go to vdd, where those nodes sit while clk is low. Tail drains go to vss, a few
* hundred millivolts under the real tail node, which changes only the small drain overlap charge.
xtail vss clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=7 $ sampler xtail
xprelp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=7 $ sampler xprelp
xpreln vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=7 $ sampler xpreln
xpredp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=7 $ sampler xpredp
xpredn vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=7 $ sampler xpredn

* WIRING
cwclk clk vss 14f $ estimated wire load, seven sampler clock pins
.ends
