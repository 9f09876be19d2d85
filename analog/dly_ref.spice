.subckt dly_ref in out outb vdd vss
* The bbpd reference passes the same input buffer as the line, so the lock holds three segments equal
* to the strobe high time and no buffer delay is left in the spacings.
xnin0 inbuf in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the line's input buffer
xpin0 inbuf in vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.2 times the NMOS for equal rise and fall
xnin1 s0 inbuf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the line's xnin1
xpin1 s0 inbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36 $ 2.2 times the NMOS for equal rise and fall

* SEGMENT INPUT LOAD
xna dummy s0 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ gate load of segment 1's first driver
xpa dummy s0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
cwdummy dummy vss 20f $ estimated wire load, stands for the bank node so the Miller charge is alike

xtap s0 out outb vdd vss dly_tapbuf

* WIRES
cwinbuf inbuf vss 1f $ estimated wire load, as the line's
cws0 s0 vss 6f $ estimated wire load, as the line's s0
cwout out vss 3f $ estimated wire load, 20 um to the lock arbiter, as tap3
cwoutb outb vss 3f $ estimated wire load, 20 um to the duty arbiter, as tap3b
.ends dly_ref
