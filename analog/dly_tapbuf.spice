.subckt dly_tapbuf in out outb vdd vss
* INPUT STAGE
xnin mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the only load a tap puts on the line
xpin mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 2.2 times the NMOS for equal rise and fall

* PHASE SPLIT
* The pass gate stands in for the complement leg's inverter so that both legs have one stage of delay.
xntg mid vdd true vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized to match the complement inverter
xptg mid vss true vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 2.2 times the NMOS for equal rise and fall
xnsplit comp mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ complement leg, matched to the pass gate
xpsplit comp mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 2.2 times the NMOS for equal rise and fall
* keepers pull true and comp into step
xnkeept comp true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only trims the skew
xpkeept comp true vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.2 times the NMOS for equal rise and fall
xnkeepc true comp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnkeept
xpkeepc true comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.2 times the NMOS for equal rise and fall

* OUTPUT DRIVERS
xntrue1 true1 true vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first stage after the split, same on both legs
xptrue1 true1 true vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 2.2 times the NMOS for equal rise and fall
xncomp1 comp1 comp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first stage after the split, same on both legs
xpcomp1 comp1 comp vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 2.2 times the NMOS for equal rise and fall
xntrue2 true2 true1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ taper of about 2.3 toward the output
xptrue2 true2 true1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2.2 times the NMOS for equal rise and fall
xncomp2 comp2 comp1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ taper of about 2.3 toward the output
xpcomp2 comp2 comp1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2.2 times the NMOS for equal rise and fall
xnout out true2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ eight slices of sampler and flop clock pins, and wire
xpout out true2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ 2.2 times the NMOS for equal rise and fall
xnoutb outb comp2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xnout
xpoutb outb comp2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ 2.2 times the NMOS for equal rise and fall
.ends dly_tapbuf
