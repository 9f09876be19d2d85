.subckt dly_ref in out outb vdd vss
* The bbpd reference passes the same input buffer as the line, so the lock holds three segments equal
* to the strobe high time and no buffer delay is left in the spacings.
xnin0 inbuf in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of the line's input buffer
xpin0 inbuf in vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=5 ad=3.654 as=3.654 pd=26.94 ps=26.94 $ as the line's xpin0
xnin1 s0 inbuf vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as the line's xnin1
xpin1 s0 inbuf vdd vdd sky130_fd_pr__pfet_01v8 w=26.4 l=0.15 nf=6 ad=3.828 as=5.104 pd=28.14 ps=37.52 $ 2.2 times the NMOS for equal rise and fall

* SEGMENT INPUT LOAD
xna dummy s0 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=3 ad=2.127 as=2.127 pd=15.83 ps=15.83 $ gate load of segment 1's first driver
xpa dummy s0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 2.2 times the NMOS for equal rise and fall
cwdummy dummy vss 20f $ estimated wire load, stands for the bank node so the Miller charge is alike

xtap s0 out outb vdd vss dly_tapbuf

* WIRES
* The drawn tap buffer carries the same output wiring as tap3's, so out and outb get no more.
cwinbuf inbuf vss 10f $ estimated wire load, the line's extracted inbuf (9.8 fF)
cws0 s0 vss 14f $ estimated wire load, with the tap buffer's own 2.4 fF the line's extracted s0 (16.0 fF)
.ends dly_ref
