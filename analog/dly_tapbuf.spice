.subckt dly_tapbuf in out outb vdd vss
* INPUT STAGE
xnin mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the only load a tap puts on the line
xpin mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 2.2 times the NMOS for equal rise and fall

* PHASE SPLIT
* The pass gate stands in for the complement leg's inverter so that both legs have one stage of delay.
* The inverter is a little wider than the pass gate, because its leg read 1.5 to 3 ps late when they matched.
xntg mid vdd true vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the true leg's delay against the inverter
xptg mid vss true vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 2.2 times the NMOS for equal rise and fall
xnsplit comp mid vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ complement leg, trimmed against the pass gate
xpsplit comp mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 2.2 times the NMOS for equal rise and fall
* keepers pull true and comp into step
xnkeept comp true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only trims the skew
xpkeept comp true vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.2 times the NMOS for equal rise and fall
xnkeepc true comp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnkeept
xpkeepc true comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.2 times the NMOS for equal rise and fall

* OUTPUT DRIVERS
* A tap clocks 91 flops and eight samplers, about 0.5 pF with its wire, so the stages taper by about 3.5.
* A P/N mismatch from the corner moves every stage's rise against its fall, and with the first stage
* made fast these shifts nearly cancel along a leg. The output PMOS is under the usual ratio to centre
* the rise against the complement's fall over the corners.
xntrue1 true1 true vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast first stage, keeps the split lightly loaded
xptrue1 true1 true vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ 2.2 times the NMOS for equal rise and fall
xncomp1 comp1 comp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xntrue1
xpcomp1 comp1 comp vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ as xptrue1
xntrue2 true2 true1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ taper of about 3 toward the output, 4 um fingers
xptrue2 true2 true1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice the NMOS, the rise balanced against the output stage
xncomp2 comp2 comp1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xntrue2
xpcomp2 comp2 comp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as xptrue2
xnout out true2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ eight slices of sampler and flop clock pins, and wire
xpout out true2 vdd vdd sky130_fd_pr__pfet_01v8 w=41 l=0.15 nf=10 ad=5.945 as=7.134 pd=43.9 ps=52.68 $ 1.7 times the NMOS, centres the true rise on the complement fall over the corners on the extracted line
xnoutb outb comp2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ as xnout
xpoutb outb comp2 vdd vdd sky130_fd_pr__pfet_01v8 w=41 l=0.15 nf=10 ad=5.945 as=7.134 pd=43.9 ps=52.68 $ as xpout

.ends dly_tapbuf
