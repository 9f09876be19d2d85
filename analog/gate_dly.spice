.subckt gate_dly in f0 f1 f2 f3 out vdd vss
* INPUT BUFFER
* Three stages, so a rising gate_open runs down the chain as a falling edge. The cells' resistor nodes then rise, and
* that edge spreads less over the corners than their fall.
xnin0 in0 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the logic's output
xpin0 in0 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS for equal rise and fall
xnin1 in1 in0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out of two
xpin1 in1 in0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal rise and fall
xnin2 t_in in1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first cell like a cell output
xpin2 t_in in1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for equal rise and fall

* CODE BUFFERS
xnf0b f0b f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
xpf0b f0b f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal rise and fall
xnf0t f0t f0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
xpf0t f0t f0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal rise and fall
xnf1b f1b f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
xpf1b f1b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal rise and fall
xnf1t f1t f1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
xpf1t f1t f1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal rise and fall
xnf2b f2b f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
xpf2b f2b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal rise and fall
xnf2t f2t f2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
xpf2t f2t f2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal rise and fall
xnf3b f3b f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
xpf3b f3b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal rise and fall
xnf3t f3t f3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
xpf3t f3t f3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal rise and fall

* DELAY CELLS
* A cell is an inverter into a res_generic_po and a MOS gate capacitor, read by a small inverter. The poly and the gate
* load spread less over the corners than the kit's gates or a MIM. Unlike the kit's gates the cell slows as temperature
* rises, so its fastest corner is ff_cold and its slowest ss_hot. The kit's res_generic_po model has no capacitance to
* the substrate, so each resistor carries the kit's poly parasitic, half at each end.
* Code 0 takes the first cell's output, so every step is a cell driven and loaded exactly like the others.
xdn0 m0 t_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on-resistance a small share of the resistor's
xdp0 m0 t_in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for equal rise and fall
xr0 m0 r0 sky130_fd_pr__res_generic_po w=1 l=160 $ about 8 kohm
xpm0 m0 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ poly body of xr0 over field oxide
xpr0 r0 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xcn0 vss r0 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ gate capacitance, the step's main load
xcp0 vdd r0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ carries the load near the rails where xcn0 is off
xsn0 t0 r0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its gate is a small share of the load
xsp0 t0 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near mid-supply for equal rise and fall
xdn1 m1 t0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp1 m1 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr1 m1 r1 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm1 m1 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr1 r1 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn1 vss r1 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp1 vdd r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn1 t1 r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp1 t1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn2 m2 t1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp2 m2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr2 m2 r2 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm2 m2 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr2 r2 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn2 vss r2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp2 vdd r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn2 t2 r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp2 t2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn3 m3 t2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp3 m3 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr3 m3 r3 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm3 m3 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr3 r3 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn3 vss r3 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp3 vdd r3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn3 t3 r3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp3 t3 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn4 m4 t3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp4 m4 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr4 m4 r4 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm4 m4 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr4 r4 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn4 vss r4 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp4 vdd r4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn4 t4 r4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp4 t4 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn5 m5 t4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp5 m5 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr5 m5 r5 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm5 m5 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr5 r5 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn5 vss r5 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp5 vdd r5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn5 t5 r5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp5 t5 r5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn6 m6 t5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp6 m6 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr6 m6 r6 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm6 m6 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr6 r6 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn6 vss r6 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp6 vdd r6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn6 t6 r6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp6 t6 r6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn7 m7 t6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp7 m7 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr7 m7 r7 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm7 m7 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr7 r7 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn7 vss r7 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp7 vdd r7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn7 t7 r7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp7 t7 r7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn8 m8 t7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp8 m8 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr8 m8 r8 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm8 m8 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr8 r8 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn8 vss r8 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp8 vdd r8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn8 t8 r8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp8 t8 r8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn9 m9 t8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp9 m9 t8 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr9 m9 r9 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm9 m9 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr9 r9 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn9 vss r9 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp9 vdd r9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn9 t9 r9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp9 t9 r9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn10 m10 t9 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp10 m10 t9 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr10 m10 r10 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm10 m10 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr10 r10 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn10 vss r10 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp10 vdd r10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn10 t10 r10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp10 t10 r10 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn11 m11 t10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp11 m11 t10 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr11 m11 r11 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm11 m11 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr11 r11 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn11 vss r11 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp11 vdd r11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn11 t11 r11 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp11 t11 r11 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn12 m12 t11 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp12 m12 t11 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr12 m12 r12 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm12 m12 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr12 r12 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn12 vss r12 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp12 vdd r12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn12 t12 r12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp12 t12 r12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn13 m13 t12 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp13 m13 t12 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr13 m13 r13 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm13 m13 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr13 r13 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn13 vss r13 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp13 vdd r13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn13 t13 r13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp13 t13 r13 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn14 m14 t13 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp14 m14 t13 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr14 m14 r14 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm14 m14 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr14 r14 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn14 vss r14 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp14 vdd r14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn14 t14 r14 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp14 t14 r14 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
xdn15 m15 t14 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xdp15 m15 t14 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0
xr15 m15 r15 sky130_fd_pr__res_generic_po w=1 l=160 $ as xr0
xpm15 m15 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpm0
xpr15 r15 vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=160 m=0.5 $ as xpr0
xcn15 vss r15 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcn0
xcp15 vdd r15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xcp0
xsn15 t15 r15 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn0
xsp15 t15 r15 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsp0
* The last tap drives no cell, so a spare cell input keeps its step equal to the others.
xnspare spare t15 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdn0
xpspare spare t15 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xdp0

* TAP BUFFERS
* Each tap drives one small inverter, so its load stays the same whichever path the tree has selected.
xntap0 u0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the tap
xptap0 u0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS for equal rise and fall
xntap1 u1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap1 u1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap2 u2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap2 u2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap3 u3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap3 u3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap4 u4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap4 u4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap5 u5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap5 u5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap6 u6 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap6 u6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap7 u7 t7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap7 u7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap8 u8 t8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap8 u8 t8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap9 u9 t9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap9 u9 t9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap10 u10 t10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap10 u10 t10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap11 u11 t11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap11 u11 t11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap12 u12 t12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap12 u12 t12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap13 u13 t13 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap13 u13 t13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap14 u14 t14 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap14 u14 t14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0
xntap15 u15 t15 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xntap0
xptap15 u15 t15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xptap0

* TAP SELECT
* A binary tree of transmission gates, so every tap passes through four of them.
xs0_0ln a0 f0b u0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of four in every path
xs0_0lp a0 f0t u0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal rise and fall
xs0_0hn a0 f0t u1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_0hp a0 f0b u1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_1ln a1 f0b u2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_1lp a1 f0t u2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_1hn a1 f0t u3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_1hp a1 f0b u3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_2ln a2 f0b u4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_2lp a2 f0t u4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_2hn a2 f0t u5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_2hp a2 f0b u5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_3ln a3 f0b u6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_3lp a3 f0t u6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_3hn a3 f0t u7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_3hp a3 f0b u7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_4ln a4 f0b u8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_4lp a4 f0t u8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_4hn a4 f0t u9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_4hp a4 f0b u9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_5ln a5 f0b u10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_5lp a5 f0t u10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_5hn a5 f0t u11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_5hp a5 f0b u11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_6ln a6 f0b u12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_6lp a6 f0t u12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_6hn a6 f0t u13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_6hp a6 f0b u13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_7ln a7 f0b u14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_7lp a7 f0t u14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs0_7hn a7 f0t u15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs0_7hp a7 f0b u15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs1_0ln b0 f1b a0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs1_0lp b0 f1t a0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs1_0hn b0 f1t a1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs1_0hp b0 f1b a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs1_1ln b1 f1b a2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs1_1lp b1 f1t a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs1_1hn b1 f1t a3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs1_1hp b1 f1b a3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs1_2ln b2 f1b a4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs1_2lp b2 f1t a4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs1_2hn b2 f1t a5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs1_2hp b2 f1b a5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs1_3ln b3 f1b a6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs1_3lp b3 f1t a6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs1_3hn b3 f1t a7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs1_3hp b3 f1b a7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs2_0ln c0 f2b b0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs2_0lp c0 f2t b0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs2_0hn c0 f2t b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs2_0hp c0 f2b b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs2_1ln c1 f2b b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs2_1lp c1 f2t b2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs2_1hn c1 f2t b3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs2_1hp c1 f2b b3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs3_0ln sel f3b c0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs3_0lp sel f3t c0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp
xs3_0hn sel f3t c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs0_0ln
xs3_0hp sel f3b c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs0_0lp

* OUTPUT BUFFER
xnout0 outb sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the tree
xpout0 outb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS for equal rise and fall
xnout1 out outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few fF of latch input and wire
xpout1 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal rise and fall
* WIRES
* The select tree is placed in the middle of the row of sixteen cells, so each tap runs about 40 um to it.
cwin0 in0 vss 1f $ estimated wire load, 5 um inside the input buffer
cwin1 in1 vss 1f $ estimated wire load, as cwin0
cwt_in t_in vss 1.5f $ estimated wire load, 10 um to the first cell
cwf0b f0b vss 3f $ estimated wire load, 20 um of static select across the tree
cwf0t f0t vss 3f $ estimated wire load, as cwf0b
cwf1b f1b vss 3f $ estimated wire load, 20 um of static select across the tree
cwf1t f1t vss 3f $ estimated wire load, as cwf1b
cwf2b f2b vss 3f $ estimated wire load, 20 um of static select across the tree
cwf2t f2t vss 3f $ estimated wire load, as cwf2b
cwf3b f3b vss 3f $ estimated wire load, 20 um of static select across the tree
cwf3t f3t vss 3f $ estimated wire load, as cwf3b
cwm0 m0 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr0 r0 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt0 t0 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu0 u0 vss 6f $ estimated wire load, 40 um to the select tree
cwm1 m1 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr1 r1 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt1 t1 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu1 u1 vss 6f $ estimated wire load, 40 um to the select tree
cwm2 m2 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr2 r2 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt2 t2 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu2 u2 vss 6f $ estimated wire load, 40 um to the select tree
cwm3 m3 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr3 r3 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt3 t3 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu3 u3 vss 6f $ estimated wire load, 40 um to the select tree
cwm4 m4 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr4 r4 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt4 t4 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu4 u4 vss 6f $ estimated wire load, 40 um to the select tree
cwm5 m5 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr5 r5 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt5 t5 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu5 u5 vss 6f $ estimated wire load, 40 um to the select tree
cwm6 m6 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr6 r6 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt6 t6 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu6 u6 vss 6f $ estimated wire load, 40 um to the select tree
cwm7 m7 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr7 r7 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt7 t7 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu7 u7 vss 6f $ estimated wire load, 40 um to the select tree
cwm8 m8 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr8 r8 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt8 t8 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu8 u8 vss 6f $ estimated wire load, 40 um to the select tree
cwm9 m9 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr9 r9 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt9 t9 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu9 u9 vss 6f $ estimated wire load, 40 um to the select tree
cwm10 m10 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr10 r10 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt10 t10 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu10 u10 vss 6f $ estimated wire load, 40 um to the select tree
cwm11 m11 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr11 r11 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt11 t11 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu11 u11 vss 6f $ estimated wire load, 40 um to the select tree
cwm12 m12 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr12 r12 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt12 t12 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu12 u12 vss 6f $ estimated wire load, 40 um to the select tree
cwm13 m13 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr13 r13 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt13 t13 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu13 u13 vss 6f $ estimated wire load, 40 um to the select tree
cwm14 m14 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr14 r14 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt14 t14 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu14 u14 vss 6f $ estimated wire load, 40 um to the select tree
cwm15 m15 vss 0.5f $ estimated wire load, 3 um to the resistor head
cwr15 r15 vss 1f $ estimated wire load, 5 um to the gate load and the read inverter
cwt15 t15 vss 1.5f $ estimated wire load, 10 um to the next cell and the tap inverter
cwu15 u15 vss 6f $ estimated wire load, 40 um to the select tree
cwspare spare vss 0.5f $ estimated wire load, as cwm0
cwa0 a0 vss 1f $ estimated wire load, 5 um inside the tree
cwa1 a1 vss 1f $ estimated wire load, 5 um inside the tree
cwa2 a2 vss 1f $ estimated wire load, 5 um inside the tree
cwa3 a3 vss 1f $ estimated wire load, 5 um inside the tree
cwa4 a4 vss 1f $ estimated wire load, 5 um inside the tree
cwa5 a5 vss 1f $ estimated wire load, 5 um inside the tree
cwa6 a6 vss 1f $ estimated wire load, 5 um inside the tree
cwa7 a7 vss 1f $ estimated wire load, 5 um inside the tree
cwb0 b0 vss 1.5f $ estimated wire load, 10 um inside the tree
cwb1 b1 vss 1.5f $ estimated wire load, 10 um inside the tree
cwb2 b2 vss 1.5f $ estimated wire load, 10 um inside the tree
cwb3 b3 vss 1.5f $ estimated wire load, 10 um inside the tree
cwc0 c0 vss 2f $ estimated wire load, 15 um inside the tree
cwc1 c1 vss 2f $ estimated wire load, 15 um inside the tree
cwoutb outb vss 1f $ estimated wire load, 5 um inside the output buffer
cwsel sel vss 2f $ estimated wire load
cwout out vss 10f $ estimated wire load, to the strobe receiver's gate latch
.ends gate_dly
